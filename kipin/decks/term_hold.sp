v$name $node 0 $level
