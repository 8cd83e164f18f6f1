yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/ctrl

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp
file mkdir $out

# READ
read_slang $root/rtl/ormvel_ctrl.sv --top ormvel_ctrl

# PORT ORDER
# read_slang numbers the ports in the order of Yosys's name table, so CLK and D
# come first. Renumber them as the wires are declared, which write_rtlil keeps.
set rtlil $out/ormvel_ctrl_slang.il
write_rtlil $rtlil
set file [open $rtlil]
set text [read $file]
close $file
set lines {}
set port 0
foreach line [split $text \n] {
    if {[string match "module *" $line]} {
        set port 0
    }
    if {[regexp {^(\s*wire\s.*\m(?:input|output|inout) )\d+( .*)$} $line -> head tail]} {
        set line "$head[incr port]$tail"
    }
    lappend lines $line
}
set file [open $rtlil w]
puts -nonewline $file [join $lines \n]
close $file
design -reset
read_rtlil $rtlil
file delete $rtlil

read_liberty -lib $liberty
hierarchy -check -top ormvel_ctrl

# GENERIC SYNTHESIS
synth -top ormvel_ctrl -flatten

# MAP TO KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# NAMES
autoname

# CHECKS
check -assert -mapped -noinit
stat -liberty $liberty

# WRITE
write_verilog -noattr -noexpr $out/ormvel_ctrl.v
select ormvel_ctrl
write_json -selected $out/ormvel_ctrl.json
