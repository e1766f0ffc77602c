# ----------------------------------------------------------------------------
# wake_sequencer.tcl   Yosys synthesis of the wake sequencer
# ----------------------------------------------------------------------------
yosys -import

set cells  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set typ    $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out    build/logic
file mkdir $out

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
read_liberty -lib $typ
read_slang rtl/wake_sequencer.sv --top wake_sequencer
hierarchy -check -top wake_sequencer
synth -flatten -top wake_sequencer
dfflibmap -liberty $typ
abc -liberty $typ
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/wake_sequencer.stat stat -liberty $typ
write_verilog -noattr -noexpr -nohex -nodec $out/wake_sequencer.v

# ----------------------------------------------------------------------------
# Transistor-level netlist
# ----------------------------------------------------------------------------
# write_spice orders pins as the cell modules list them, so the stubs give
# the kit's SPICE order. Supplies become ports and reach every cell.
design -reset
read_verilog -lib synth/stubs.v
read_verilog $out/wake_sequencer.v
hierarchy -check -top wake_sequencer

# supply ports
yosys cd wake_sequencer
add -input vdd 1
add -input vss 1
tee -q -o $out/cells.txt select -list t:sg13g2_*
set handle [open $out/cells.txt r]
foreach line [split [read $handle] "\n"] {
    set name [string trim $line]
    if {$name eq ""} continue
    set cell [lindex [split $name "/"] end]
    connect -port $cell VDD vdd
    connect -port $cell VSS vss
}
close $handle
yosys cd ..
check -assert

# write_spice prints the top module bare, without .subckt, so drop the mark
setattr -mod -unset top wake_sequencer
write_spice -pos vdd -neg vss $out/wake_sequencer.spice
