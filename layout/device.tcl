# Devices and contacts

namespace eval ::plest {
    variable device_layers {
        nmos   {diffusion ndiff   contact ndiffc   gate nmos}
        pmos   {diffusion pdiff   contact pdiffc   gate pmos}
        hvnmos {diffusion hvndiff contact hvndiffc gate hvnmos}
        hvpmos {diffusion hvpdiff contact hvpdiffc gate hvpmos}
    }

    # Kit rules in um (SG13G2 Layout Rules, Section 5) and Magic's pSD
    # growth around a substrate tie
    variable rules {
        Act.b 0.21 Cnt.b 0.18 Cnt.c 0.07 Cnt.d 0.07 Cnt.e 0.14 Cnt.f 0.11
        Gat.b 0.18 Gat.c 0.18 Gat.d 0.07 M1.b 0.18 M1.c1 0.05
        NW.a 0.62 NW.c 0.31 NW.c1 0.62 NW.d 0.31 NW.d1 0.62 NW.e 0.24 NW.f 0.24
        pSD.b 0.31 pSD.d1 0.03 pSD.i 0.30 pSD.j 0.30 pSD.j1 0.40
        TGO.a 0.27 TGO.b 0.27 magic.psd_tie 0.03
    }
}

# Look up a rule value
proc ::plest::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "no rule $name"
    }
    return [dict get $rules $name]
}

# Return a contact-to-gate distance, Cnt.f unless a larger one is given
proc ::plest::gate_gap {{gap {}}} {
    if {$gap eq ""} {
        return [rule Cnt.f]
    }
    if {![string is double -strict $gap] || $gap < [rule Cnt.f] - 1e-6} {
        error "contact-to-gate distance $gap is below Cnt.f ([rule Cnt.f])"
    }
    return $gap
}

# Return the length of a device's diffusion along x
proc ::plest::mos_length {length {fingers 1} {gap {}}} {
    set size $template::contact_size
    set gap [gate_gap $gap]
    set end [expr {[rule Cnt.c] + $size + $gap}]
    set inner [expr {2 * $gap + $size}]
    return [snap [expr {2 * $end + $fingers * $length + ($fingers - 1) * $inner}]]
}

# Draw a MOS with vertical gates from its diffusion's lower-left corner. A
# gap larger than Cnt.f between contacts and gates lets a strip of shorter
# gates keep the gate pitch of a strip of longer ones.
proc ::plest::mos {kind x y w l {fingers 1} {gap {}}} {
    variable device_layers
    set contact_enclosure [rule Cnt.c]
    set contact_to_gate [gate_gap $gap]
    set gate_endcap [rule Gat.c]
    set metal_endcap [rule M1.c1]
    if {![dict exists $device_layers $kind]} {
        error "no device kind $kind"
    }
    set size $template::contact_size
    if {$w < $size + 2 * $contact_enclosure - 1e-6} {
        error "$kind width $w too narrow for a contact"
    }
    dict with device_layers $kind {}

    # Paint diffusion
    set right [expr {$x + [mos_length $l $fingers $contact_to_gate]}]
    paint $diffusion $x $y $right [expr {$y + $w}]

    # Paint contact columns and gates from left to right
    set columns {}
    set gates {}
    set low [expr {$y + $contact_enclosure}]
    set high [expr {$y + $w - $contact_enclosure}]
    set edge [expr {$x + $contact_enclosure}]
    for {set finger 0} {$finger <= $fingers} {incr finger} {
        paint $contact $edge $low [expr {$edge + $size}] $high
        paint metal1 [expr {$edge - $metal_endcap}] $low [expr {$edge + $size + $metal_endcap}] $high
        lappend columns [snap [expr {$edge + $size / 2.0}]]
        if {$finger == $fingers} {
            break
        }
        set gate_left [expr {$edge + $size + $contact_to_gate}]
        set gate_right [expr {$gate_left + $l}]
        paint $gate $gate_left $y $gate_right [expr {$y + $w}]
        paint poly $gate_left [expr {$y - $gate_endcap}] $gate_right $y
        paint poly $gate_left [expr {$y + $w}] $gate_right [expr {$y + $w + $gate_endcap}]
        lappend gates [list [snap $gate_left] [snap $gate_right]]
        set edge [expr {$gate_right + $contact_to_gate}]
    }
    return [dict create columns $columns gates $gates \
        left [snap $x] right [snap $right] bottom [snap $y] top [snap [expr {$y + $w}]] \
        contact_bottom [snap $low] contact_top [snap $high]]
}

# Split a width into the fewest fingers, at least the drawn count, of at
# most the given width and on the 5 nm grid
proc ::plest::split_width {width most {drawn 1}} {
    set least [expr {$template::contact_size + 2 * [rule Cnt.c]}]
    for {set fingers $drawn} {$fingers <= 8} {incr fingers} {
        set finger [expr {$width / $fingers}]
        if {$finger < $least - 1e-6} {
            break
        }
        if {$finger <= $most + 1e-6 && abs($finger - [snap $finger]) < 1e-6} {
            return [list $fingers [snap $finger]]
        }
    }
    error "width $width does not split into fingers of [snap $least] to $most um on the grid"
}

# Draw a poly contact centred at x y, with its poly pad and Metal1
proc ::plest::poly_contact {x y} {
    set half [expr {$template::contact_size / 2.0}]
    set pad [expr {$half + [rule Cnt.d]}]
    set metal [expr {$half + [rule M1.c1]}]
    paint poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint metal1 [expr {$x - $metal}] [expr {$y - $half}] [expr {$x + $metal}] [expr {$y + $half}]
}
