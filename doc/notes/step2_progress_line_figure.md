# A progress line read as a figure in the step2 bench

The first step2 run printed a figure `p=none` beside the real ones. The post script had reported each settled state with a progress line such as "P = 126: codes 63 and 63, ...", and signoff reads every line of a command bench's output of the form `name = value` as a figure, so the line became a figure named `p` with no number.

The progress lines now start with "word 126:" and carry no " = ". Keep " = " out of every progress line of a command bench, so that only `rf.print_figure` writes figures.
