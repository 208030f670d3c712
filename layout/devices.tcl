# Devices of one cell from the kit's Magic generators

# Generators the layout knows how to route, by class; anything else is refused by name.
set known_models {
    sky130_fd_pr__nfet_g5v0d10v5 mos
    sky130_fd_pr__pfet_g5v0d10v5 mos
    sky130_fd_pr__diode_pw2nd_05v5 diode
    sky130_fd_pr__diode_pd2nw_05v5 diode
    sky130_fd_pr__res_generic_po resistor
    sky130_fd_pr__res_xhigh_po_0p35 resistor
    sky130_fd_pr__cap_mim_m3_1 capacitor
}
set node_count {mos 4 diode 2 capacitor 2 sky130_fd_pr__res_generic_po 2 sky130_fd_pr__res_xhigh_po_0p35 3}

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

# Check that m and mult, where given, are 1: the layout draws one copy.
proc single_copy {inst params} {
    foreach key {m mult mf} {
        if {[dict exists $params $key] && [dict get $params $key] ne "1"} {
            fail "$inst: $key=[dict get $params $key]; the layout draws m=1 only"
        }
    }
}

proc need_keys {inst params keys} {
    foreach key $keys {
        if {![dict exists $params $key]} { fail "$inst: no $key= in the netlist" }
    }
}

# Read one card: {inst model class nodes params}
proc read_card {line} {
    global known_models node_count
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
    if {![dict exists $known_models $model]} {
        fail "$inst: model $model has no generator in this script"
    }
    set class [dict get $known_models $model]
    set want [expr {[dict exists $node_count $model] ? [dict get $node_count $model] : [dict get $node_count $class]}]
    if {[llength $nodes] != $want} {
        fail "$inst: expected $want nodes, found [llength $nodes]"
    }
    return [list $inst $model $class $nodes $params]
}

set devices {}
foreach line $lines {
    if {![regexp -nocase {^[xm]} $line]} { continue }
    lassign [read_card $line] inst model class nodes params
    single_copy $inst $params
    switch $class {
        mos {
            need_keys $inst $params {w l nf}
            set W [spice_number $inst W [dict get $params w]]
            set L [spice_number $inst L [dict get $params l]]
            set nf [dict get $params nf]
            if {![string is integer -strict $nf] || $nf < 1} { fail "$inst: nf=$nf is not a whole number" }
            # xschem's W is the total width; the generator's w is one finger.
            set sizes [dict create W $W L [snap5 $inst L $L] nf $nf w [snap5 $inst W/nf [expr {$W / $nf}]]]
        }
        diode {
            # A rectangle of the netlist's area and perimeter: w the short side, l the long one.
            need_keys $inst $params {area perim}
            set A [spice_number $inst area [dict get $params area]]
            set P [spice_number $inst perim [dict get $params perim]]
            set disc [expr {$P * $P / 16.0 - $A}]
            if {$A <= 0 || $disc < 0} { fail "$inst: no rectangle has area $A and perimeter $P" }
            set l [snap5 $inst l [expr {$P / 4.0 + sqrt($disc)}]]
            set w [snap5 $inst w [expr {$P / 4.0 - sqrt($disc)}]]
            set sizes [dict create area $A perim $P w $w l $l]
        }
        resistor {
            need_keys $inst $params {l}
            set L [snap5 $inst L [spice_number $inst L [dict get $params l]]]
            if {$model eq "sky130_fd_pr__res_xhigh_po_0p35"} {
                set W 0.350
            } else {
                need_keys $inst $params {w}
                set W [snap5 $inst W [spice_number $inst W [dict get $params w]]]
            }
            set sizes [dict create W $W L $L]
        }
        capacitor {
            need_keys $inst $params {w l}
            set sizes [dict create W [snap5 $inst W [spice_number $inst W [dict get $params w]]] \
                           L [snap5 $inst L [spice_number $inst L [dict get $params l]]]]
        }
    }
    lappend devices [list $inst $model $class $nodes $sizes]
}
if {[llength $devices] == 0} {
    fail "$netlist: no device instance found"
}

# Write CELL_INST.gds a device, and CELL.json with the sizes that each was
# drawn at, which the placement script holds against the netlist.
file mkdir $outdir
set json "{\n  \"cell\": \"$cell\",\n  \"netlist\": \"$netlist\",\n  \"devices\": \["
set sep ""
foreach dev $devices {
    lassign $dev inst model class nodes sizes
    set top "${cell}_$inst"
    set gds [file join $outdir $top.gds]

    set params [sky130::${model}_defaults]
    # met1 over every guard-ring side, so that rails and straps meet metal, not only li1
    foreach key {viagb viagt} { dict set params $key 100 }
    foreach key {viagl viagr} { dict set params $key 80 }
    switch $class {
        mos {
            dict set params w [dict get $sizes w]
            dict set params l [dict get $sizes L]
            dict set params nf [dict get $sizes nf]
            dict set params m 1
            # Gate contacts on one side only: half the contact rows, and the side
            # without them lets the source stripes reach the guard ring.
            dict set params topc 1
            dict set params botc 0
            # The left and right ring rows stop short of the corners: at 100% they
            # come within 0.19 um of the top and bottom rows' end contacts (mcon.2).
            dict set params guard 1
            dict set params viagl 80
            dict set params viagr 80
        }
        diode {
            foreach key {w l area} { dict set params $key [dict get $sizes $key] }
            dict set params peri [dict get $sizes perim]
        }
        resistor {
            dict set params l [dict get $sizes L]
            if {$model ne "sky130_fd_pr__res_xhigh_po_0p35"} { dict set params w [dict get $sizes W] }
        }
        capacitor {
            dict set params w [dict get $sizes W]
            dict set params l [dict get $sizes L]
        }
    }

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

    append json "$sep\n    {\"inst\": \"$inst\", \"model\": \"$model\", \"class\": \"$class\","
    append json " \"nodes\": \[\"[join $nodes {", "}]\"\],"
    dict for {key value} $sizes { append json " \"$key\": $value," }
    if {$class eq "mos"} { append json " \"topc\": 1, \"botc\": 0," }
    append json " \"gds\": \"$gds\", \"top\": \"$top\"}"
    set sep ","
}
append json "\n  \]\n}\n"
set jf [open [file join $outdir $cell.json] w]
puts -nonewline $jf $json
close $jf
puts stdout "devices.tcl: [llength $devices] devices written to $outdir"
exit 0
