# Samples of Kipin's written libraries

The merged libraries of one run of the main job (`python -m kipin run`, run by
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone at commit 2046bac), copied from
that run's build/liberty/ (`make samples` copies a run's libraries the same way); each file's header
comment names the command, the commit, the kit header it was built on and the netlist kind it was
measured on. Corner tt_025C_1v80; cells inv_2, buf_1 and nand2_1 (inv_8 is left out: it missed the
specification's section 7.3; see the unmet list in reports/).
