yosys -import

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "seq.tcl: environment variable $name is not set"
    }
    return $::env($name)
}
set rtl     [need SEQ_RTL]
set out     [need SEQ_OUT]
set liberty [need SEQ_LIBERTY]
set verilog [need SEQ_VERILOG]
set spice   [need SEQ_SPICE]
foreach f [list $rtl $liberty $verilog $spice] {
    if {![file readable $f]} { error "seq.tcl: cannot read $f" }
}
file mkdir $out

# KIT VIEWS
proc read_text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Pin order comes from the kit's Verilog, because Liberty lists a cell's pins in another order
# than the kit's SPICE and write_spice follows the module it knows by the cell's name.
set vports [dict create]
set stub ""
set inside 0
foreach line [split [read_text $verilog] "\n"] {
    if {[regexp {^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;} $line -> mname plist]} {
        set inside 1
        set ports {}
        foreach p [split $plist ","] { lappend ports [string trim $p] }
        dict set vports $mname $ports
        append stub "module $mname ([join $ports {, }]);\n"
    } elseif {$inside && [regexp {^\s*(input|output|inout)\s} $line]} {
        append stub "  [string trim $line]\n"
    } elseif {$inside && [regexp {^\s*endmodule} $line]} {
        append stub "endmodule\n"
        set inside 0
    }
}
if {[dict size $vports] == 0} { error "seq.tcl: no cell module found in $verilog" }
set fh [open $out/cells_bb.v w]
puts -nonewline $fh $stub
close $fh

# Cell subcircuits
set spins [dict create]
set sbody [dict create]
set cur ""
foreach line [split [read_text $spice] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> sname rest]} {
        set cur $sname
        dict set spins $sname [regexp -all -inline {\S+} $rest]
        dict set sbody $sname "$line\n"
    } elseif {$cur ne ""} {
        dict append sbody $cur "$line\n"
        if {[regexp -nocase {^\.ends} $line]} { set cur "" }
    }
}

# SYNTHESIS
read_slang $rtl
hierarchy -check -top nutrad_seq
synth -top nutrad_seq -flatten
# Without the Q-only flop, CLAMP (reset value 1) is mapped with D inverted and taken from Q_N,
# so every output stays a flop pin.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbpq_*
opt
abc -liberty $liberty
opt_clean -purge
# Tie cells for constants: no ideal source inside the block
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
read_verilog -lib $out/cells_bb.v
hierarchy -check -top nutrad_seq
check -assert
# Only kit cells left
select -assert-none nutrad_seq/t:$*
# Each output straight from a flop pin
select -assert-count 3 nutrad_seq/o:* %ci1:+sg13g2_dfrbp_1\[Q,Q_N\] nutrad_seq/t:sg13g2_dfrbp_1 %i
tee -o $out/stat.txt stat
write_spice -top nutrad_seq $out/nutrad_seq.spice

# Gate netlist for the Icarus reset test, under its own name beside the RTL
yosys rename nutrad_seq nutrad_seq_gates
write_verilog -noattr $out/nutrad_seq_gates.v
yosys rename nutrad_seq_gates nutrad_seq

# WRAP FOR NGSPICE
set body ""
set used {}
foreach line [split [read_text $out/nutrad_seq.spice] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} { continue }
    set first [string toupper [string index [lindex $words 0] 0]]
    if {$first ne "X"} { error "seq.tcl: not a cell instance in the gate netlist: $line" }
    set cell [lindex $words end]
    set nets [lrange $words 1 end-1]
    if {![dict exists $spins $cell]} { error "seq.tcl: $cell has no subcircuit in $spice" }
    set want [concat [dict get $vports $cell] VDD VSS]
    if {[string toupper [dict get $spins $cell]] ne [string toupper $want]} {
        error "seq.tcl: pin order of $cell differs: SPICE [dict get $spins $cell], Verilog $want"
    }
    if {[llength $nets] != [llength [dict get $vports $cell]]} {
        error "seq.tcl: $line has [llength $nets] pins, $cell has [llength [dict get $vports $cell]]"
    }
    foreach n $nets {
        if {[string toupper $n] in {VDD VSS DVDD}} { error "seq.tcl: supply net in $line" }
    }
    append body "[lindex $words 0] [join $nets { }] DVDD VSS $cell\n"
    if {$cell ni $used} { lappend used $cell }
}

set fh [open $out/seq.sp w]
puts $fh "* Nutrad -- wake-up sequencer seq, gate netlist of rtl/nutrad_seq.sv (built by make seq)"
puts $fh ".subckt seq DVDD VSS CLK PD EN CLAMP READY"
puts -nonewline $fh $body
puts $fh ".ends seq"
puts $fh ""
foreach cell [lsort $used] {
    puts -nonewline $fh [dict get $sbody $cell]
    puts $fh ""
}
close $fh
