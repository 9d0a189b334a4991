* one transient of the 7.4 reference deck (kipin/gates/decks/path_run.sp), step $step
tran $tstep $tstop 0 $tmax
$measures
$echoes
