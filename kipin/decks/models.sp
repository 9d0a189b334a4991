* Device models: section $process of the kit's model library $model_lib, its .param lines and the
* files it includes, each included directly (template kipin/decks/models.sp). ngspice reads every
* section's files when given `.lib`; these lines are the one section's, read from the kit's file.
$lines
