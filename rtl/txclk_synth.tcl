# Synthesis of txclk_ctrl onto the ASAP7 low-threshold cells
yosys -import

set libs $::env(SYNTH_LIBS)
set out_dir $::env(SYNTH_DIR)
set sources [lsort [glob rtl/*.sv]]
set dont_use {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}
set dont_use_args [concat {*}[lmap cell $dont_use {list -dont_use $cell}]]
set liberty_args [concat {*}[lmap lib $libs {list -liberty $lib}]]

# read the cells and the design
puts "reading [llength $libs] Liberty files and [llength $sources] RTL files"
foreach lib $libs {
    read_liberty -lib $lib
}
read_slang {*}$sources --top txclk_ctrl
hierarchy -check -top txclk_ctrl

# map to generic cells and refuse latches
puts "synthesising txclk_ctrl"
synth -top txclk_ctrl -flatten
select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*

# map to the kit's cells
puts "mapping onto the kit's cells"
dfflibmap {*}$liberty_args {*}$dont_use_args
abc {*}$liberty_args {*}$dont_use_args
opt_clean
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_L H -locell TIELOx1_ASAP7_75t_L L
opt_clean
check -assert
select -assert-none t:\$_*

# report and write the netlist
tee -q -o $out_dir/stat.txt stat {*}$liberty_args
write_verilog -noattr $out_dir/txclk_ctrl_synth.v
set report [read [open $out_dir/stat.txt]]
regexp {(\d+)\s+[\d.]+\s+cells} $report -> cells
regexp {Chip area for module '\\txclk_ctrl': ([\d.]+)} $report -> area
puts "txclk_ctrl: $cells cells, [format %.1f $area] um2, no latches, netlist in $out_dir/txclk_ctrl_synth.v"
