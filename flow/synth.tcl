# Phase sequencer synthesis to the SG13G2 standard cells
# Run from the repository root as: yosys -c flow/synth.tcl

yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(BUILD)]} {
    set build $::env(BUILD)
} else {
    set build build
}
set out $build/synth
file mkdir $out

# read
read_liberty -lib $liberty
read_verilog -sv rtl/phase_sequencer.sv
hierarchy -check -top phase_sequencer

# map
# phase_gate stays a module until it is mapped, so each phase gets one AND2
setattr -mod -set keep_hierarchy 1 phase_gate
synth -top phase_sequencer
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
setattr -mod -unset keep_hierarchy phase_gate
flatten
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# outputs drive about 100 fF each, so their drivers move to drive 2
set handle [open $liberty r]
set library [read $handle]
close $handle
set cells [regexp -all -inline {cell\s*\(\s*"?(sg13g2_\w+)"?\s*\)} $library]
set names {}
foreach {match name} $cells {
    lappend names $name
}
foreach name $names {
    if {[regexp {^(.*)_1$} $name -> stem] && [lsearch -exact $names ${stem}_2] >= 0} {
        chtype -map $name ${stem}_2 o:* %ci1 c:* %i t:$name %i
    }
}
select -assert-none o:* %ci1 c:* %i t:*_1 %i

# write
check -assert
stat -liberty $liberty
write_json $out/phase_sequencer.json
write_verilog -noattr $out/phase_sequencer_gates.v
