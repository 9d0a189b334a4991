c$name $node 0 $load
