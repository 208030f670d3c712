# Devices of one cell from the kit's Magic generators

# Generators the layout knows how to route; anything else is refused by name.
set known_models {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}

proc fail {msg} {
    puts stderr "devices.tcl: $msg"
    flush stderr
    exit 1
}

# SPICE number with an optional scale suffix, in the netlist's unit (um under
# the kit's scale=1e-6).  An expression is refused: sizes are typed as numbers.
proc spice_number {inst key text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mant exp suf]} {
        fail "$inst: $key=$text is not a number"
    }
    set scale [dict create "" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$mant * [dict get $scale [string tolower $suf]]}]
}

# Snap to Magic's 5 nm grid; a size that moves by more than 0.5% is refused
# rather than drawn different from the schematic.
proc snap5 {inst key value} {
    set s [expr {round($value / 0.005) * 0.005}]
    if {$s <= 0 || abs($s - $value) > 0.005 * $value} {
        fail "$inst: $key=$value does not fit the 5 nm grid"
    }
    return [format %.3f $s]
}

foreach var {CELL NETLIST OUTDIR} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        fail "environment variable $var is not set"
    }
}
set cell $::env(CELL)
set netlist $::env(NETLIST)
set outdir $::env(OUTDIR)

if {[catch {open $netlist r} fh]} {
    fail "cannot read netlist $netlist"
}
set text [read $fh]
close $fh

# Join SPICE continuation lines; comment lines fall out below (no x or m).
set lines {}
foreach line [split $text "\n"] {
    set line [string trimright $line]
    if {[string index $line 0] eq "+"} {
        if {[llength $lines] == 0} { fail "$netlist: continuation line before any card" }
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

set devices {}
foreach line $lines {
    if {![regexp -nocase {^[xm]} $line]} { continue }
    # Quoted expressions (ad, pd, ...) hold spaces: blank them first.
    regsub -all {'[^']*'} $line {''} line
    set words [regexp -all -inline {\S+} $line]
    set inst [lindex $words 0]
    set params [dict create]
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    # Nodes, then the model: the last word that is not key=value.
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {[lsearch -exact $known_models $model] < 0} {
        fail "$inst: model $model has no generator in this script"
    }
    if {[llength $nodes] != 4} {
        fail "$inst: expected 4 nodes (d g s b), found [llength $nodes]"
    }
    foreach key {w l nf} {
        if {![dict exists $params $key]} { fail "$inst: no $key= in the netlist" }
    }
    set W [spice_number $inst W [dict get $params w]]
    set L [spice_number $inst L [dict get $params l]]
    set nf [dict get $params nf]
    if {![string is integer -strict $nf] || $nf < 1} { fail "$inst: nf=$nf is not a whole number" }
    # m and mult both multiply in the kit's models; this layout draws one copy.
    foreach key {m mult} {
        if {[dict exists $params $key] && [dict get $params $key] ne "1"} {
            fail "$inst: $key=[dict get $params $key]; the layout draws m=1 only"
        }
    }
    # xschem's W is the total width; the generator's w is one finger.
    set wf [snap5 $inst W/nf [expr {$W / $nf}]]
    set L [snap5 $inst L $L]
    lappend devices [list $inst $model $nodes $W $L $nf $wf]
}
if {[llength $devices] == 0} {
    fail "$netlist: no MOSFET instance found"
}

# Write CELL_INST.gds a device, and CELL.json with the sizes that each was
# drawn at, which the placement script holds against the netlist.
file mkdir $outdir
set json "{\n  \"cell\": \"$cell\",\n  \"netlist\": \"$netlist\",\n  \"devices\": \["
set sep ""
foreach dev $devices {
    lassign $dev inst model nodes W L nf wf
    set top "${cell}_$inst"
    set gds [file join $outdir $top.gds]

    set params [sky130::${model}_defaults]
    dict set params w $wf
    dict set params l $L
    dict set params nf $nf
    dict set params m 1
    # Gate contacts on one side only: half the contact rows, and the side
    # without them lets the source stripes reach the guard ring.
    dict set params topc 1
    dict set params botc 0
    # mcon and met1 on all four ring sides, so that rails and bridges meet
    # metal, not only 12.8 ohm/sq li1. The left and right rows stop short of
    # the corners: at 100% they come within 0.19 um of the top and bottom
    # rows' end contacts (mcon.2).
    dict set params guard 1
    dict set params viagb 100
    dict set params viagt 100
    dict set params viagl 80
    dict set params viagr 80

    if {[catch {
        cellname create $top
        load $top
        box values 0 0 0 0
        sky130::${model}_draw $params
        gds write $gds
    } err]} {
        fail "$inst: drawing $model failed: $err"
    }
    if {![file exists $gds]} { fail "$inst: Magic wrote no $gds" }

    append json "$sep\n    {\"inst\": \"$inst\", \"model\": \"$model\", \"nodes\": \[\"[join $nodes {", "}]\"\],"
    append json " \"W\": $W, \"L\": $L, \"nf\": $nf, \"w\": $wf, \"topc\": 1, \"botc\": 0,"
    append json " \"gds\": \"$gds\", \"top\": \"$top\"}"
    set sep ","
}
append json "\n  \]\n}\n"
set jf [open [file join $outdir $cell.json] w]
puts -nonewline $jf $json
close $jf
puts stdout "devices.tcl: [llength $devices] devices written to $outdir"
exit 0
