* one transient of the 7.3 reference deck (kipin/gates/decks/direct_run.sp), step $step
tran $tstep $tstop 0 $tmax
$measures
$echoes
