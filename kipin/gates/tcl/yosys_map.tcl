# Kipin tool-acceptance gate 8.2 (the specification, section 8.2): Yosys maps a small combinational
# design with one Liberty file Kipin wrote, the Liberty cache disabled, using only that library's cells.
# A template: kipin/gates/tools_yosys.py fills the placeholders (an at sign before a name in braces) and runs
#   yosys -c <this file>
# with TMPDIR set to a short folder of the run's own (config/kipin.toml [tools]).

yosys read_verilog {@{design}}
yosys read_liberty -lib {@{liberty}}
yosys hierarchy -check -top {@{top}}
yosys synth -flatten -top {@{top}}
yosys dfflibmap -liberty {@{liberty}}
yosys libcache -scl -disable
yosys libcache -disable -all
yosys abc -liberty {@{liberty}}
yosys opt_clean
yosys hierarchy -check
yosys stat -liberty {@{liberty}}
# no internal gate ($_AND_, $_MUX_, ...) or other internal cell may be left
yosys select -assert-none {t:$*}
yosys write_json {@{json}}
puts "KIPIN done"
