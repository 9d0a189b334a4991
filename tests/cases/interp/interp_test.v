module top (a, y);
  input a; output y;
  tbuf u1 (.A(a), .Y(y));
endmodule
