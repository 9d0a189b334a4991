C$name $node 0 $load
.ic v($node)=$level
