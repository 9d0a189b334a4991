* copy $id: $label
v$id in$id 0 pwl($pwl)
x$id $conns $subckt
$terms
