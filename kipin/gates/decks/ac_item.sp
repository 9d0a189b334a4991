* item $index: $what
Vp$index p$index ctl dc 0 ac $vac
X$index $nodes $subckt
$outputs
