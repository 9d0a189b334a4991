* one transient of the 7.5 reference deck (kipin/gates/decks/nldm_run.sp), step $step
tran $tstep $tstop 0 $tmax
$measures
$echoes
