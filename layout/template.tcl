namespace eval template {
    variable spec [dict create]
    variable scale 0
    variable tracks {}
}

# toml subset reader

proc template::toml_value {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\""} {
        return [list [string range $text 1 end-1]]
    }
    if {[string index $text 0] ne "\["} {
        return [list $text]
    }
    set items {}
    set depth 0
    set item ""
    foreach char [split [string range $text 1 end-1] ""] {
        if {$char eq "\[" } { incr depth }
        if {$char eq "\]" } { incr depth -1 }
        if {$char eq "," && $depth == 0} {
            if {[string trim $item] ne ""} {
                lappend items [lindex [toml_value $item] 0]
            }
            set item ""
        } else {
            append item $char
        }
    }
    if {[string trim $item] ne ""} {
        lappend items [lindex [toml_value $item] 0]
    }
    return [list $items]
}

proc template::read {path} {
    variable spec
    variable tracks
    set spec [dict create]
    set tracks {}
    set stream [open $path r]
    set lines [split [::read $stream] "\n"]
    close $stream

    set section ""
    set entry ""
    foreach line $lines {
        set hash [string first "#" $line]
        if {$hash >= 0} { set line [string range $line 0 [expr {$hash - 1}]] }
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^\[\[(.+)\]\]$} $line -> name]} {
            set section $name
            set entry [llength $tracks]
            lappend tracks [dict create]
            continue
        }
        if {[regexp {^\[(.+)\]$} $line -> name]} {
            set section $name
            set entry ""
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "cannot read template line: $line"
        }
        set value [lindex [toml_value $value] 0]
        if {$entry ne ""} {
            set track [lindex $tracks $entry]
            dict set track $key $value
            lset tracks $entry $track
        } else {
            dict set spec "$section.$key" $value
        }
    }
}

proc template::get {key} {
    variable spec
    if {![dict exists $spec $key]} {
        error "template has no key $key"
    }
    return [dict get $spec $key]
}

proc template::track {pin} {
    variable tracks
    foreach entry $tracks {
        if {[dict get $entry pin] eq $pin} {
            return [dict get $entry y]
        }
    }
    error "template has no clock track $pin"
}

# drawing in microns, stored in magic's internal units

proc template::setup {} {
    variable scale
    # magic 8.3 switches the units but returns an error with no message
    catch {units internal}
    catch {snap internal}
    box values 0 0 1um 1um
    set scale [lindex [box values] 2]
    if {![string is integer -strict $scale] || $scale < 100} {
        error "magic did not switch to internal units (1 um reads as $scale)"
    }
}

proc template::internal {microns} {
    variable scale
    return [expr {int(round($microns * $scale))}]
}

proc template::place {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc template::rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# bottom and top of the cuts that fill the diffusion from y1 to y2
proc template::cuts {y1 y2} {
    set count [expr {int(floor(($y2 - $y1 - 0.14 + 0.18) / 0.34 + 1e-6))}]
    set span [expr {$count * 0.16 + ($count - 1) * 0.18}]
    set bottom [expr {round(($y1 + $y2 - $span) * 100.0) / 200.0}]
    return [list $bottom [expr {$bottom + $span}]]
}

# metal1 bottom and top of a contact column between y1 and y2
proc template::reach {y1 y2} {
    lassign [cuts $y1 $y2] bottom top
    return [list [expr {$bottom - 0.05}] [expr {$top + 0.05}]]
}

# a column of diffusion contacts centred on x, filling the diffusion from y1 to y2
proc template::contacts {type x y1 y2} {
    lassign [cuts $y1 $y2] bottom top
    rect $type [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] $top
    rect m1 [expr {$x - 0.08}] [expr {$bottom - 0.05}] [expr {$x + 0.08}] [expr {$top + 0.05}]
}

# a 0.21 by 0.29 um metal pad around a via, long along the given axis
proc template::endcap {layer x y axis} {
    set long [expr {$axis eq "y" ? 0.145 : 0.105}]
    set short [expr {$axis eq "y" ? 0.105 : 0.145}]
    rect $layer [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
}

# a via1 cut centred on x y, with the metal1 endcap along the given axis;
# the metal2 comes from the wire or track that the via lands on
proc template::via1 {x y {axis y}} {
    endcap m1 $x $y $axis
    rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a via2 cut centred on x y, with the metal3 endcap along the given axis;
# the metal2 comes from the wire that the via lands on
proc template::via2 {x y {axis x}} {
    endcap m3 $x $y $axis
    rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a poly contact centred on x y, with the metal1 endcap along the given axis
proc template::polycontact {x y {axis y}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$axis eq "y"} {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    }
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# a horizontal metal2 wire between two via centres
proc template::wire2 {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.1}]
}

proc template::pin {name index layer x1 y1 x2 y2 class use} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# cell frame

proc template::boundary {width} {
    set height [get row.height]
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    property LEFclass CORE
    property LEFsite [get row.site]
    property LEFsymmetry "X Y"
}

proc template::rails {width first} {
    set half [expr {[get rails.width] / 2.0}]
    set index $first
    foreach {net use} {VDD power VSS ground} {
        set y [get rails.$net]
        rect m1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        pin $net $index m1 0 [expr {$y - $half}] $width [expr {$y + $half}] inout $use
        port shape abutment
        incr index
    }
}

proc template::nwell {width} {
    set overhang [get nwell.overhang]
    rect nwell -$overhang [get nwell.bottom] [expr {$width + $overhang}] [get nwell.top]
}

# tap strips with one contact per site
proc template::taps {width} {
    set site [get row.site_width]
    set sites [expr {int(round($width / $site))}]
    foreach {name diffusion contact} {ptap psd psc ntap nsd nsc} {
        lassign [get taps.$name] bottom top
        rect $diffusion 0 $bottom $width $top
        set middle [expr {($bottom + $top) / 2.0}]
        for {set index 0} {$index < $sites} {incr index} {
            set x [expr {0.16 + $site * $index}]
            rect $contact $x [expr {$middle - 0.08}] [expr {$x + 0.16}] [expr {$middle + 0.08}]
        }
    }
}

# the kit's pSD output ORs mask hints into the generated layer
proc template::implant {width} {
    set overhang [get implant.psd_overhang]
    set hints {}
    foreach band [get implant.psd_bands] {
        lassign $band bottom top
        lappend hints [internal -$overhang] [internal $bottom] \
            [internal [expr {$width + $overhang}]] [internal $top]
    }
    property MASKHINTS_PSD [join $hints]
}

proc template::clocks {width indices} {
    set inset [get clock.end_inset]
    set half [expr {[get clock.width] / 2.0}]
    foreach pin {CLK CLKB} index $indices {
        set y [track $pin]
        set x1 $inset
        set x2 [expr {$width - $inset}]
        rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        pin $pin $index m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] input signal
    }
}

# everything the template fixes, for a cell of the given width
proc template::frame {width clock_indices rail_first} {
    boundary $width
    nwell $width
    taps $width
    implant $width
    rails $width $rail_first
    if {[llength $clock_indices]} { clocks $width $clock_indices }
}
