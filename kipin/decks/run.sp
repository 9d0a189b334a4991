alterparam tr=$tr
alterparam td=$td
reset
tran $tstep $tstop 0 $tmax
write out.raw
