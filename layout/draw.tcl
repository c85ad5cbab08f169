# a coordinate in um, snapped to the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
# a rectangle of layer, corners in um
proc R {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# via1 (m1-m2) and via2 (m2-m3) centred at x y, with their metals' enclosures
proc V1 {x y} {
    R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# the same, flat (m1 wider than tall) for a gate contact row
proc V1h {x y} {
    R m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    R m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {
    R m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    R m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# via3 (m3-m4) centred at x y: m3 over it 0.03 more along x (a horizontal m3 track), m4 round it
proc V3 {x y} {
    R m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
    R m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# a tap strip under a rail: p (VSS, in the substrate) or n (VDD, in the nwell), x1..x2, bottom y
proc tap {kind x1 x2 y} {
    set d [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    R $d $x1 [expr {$y+0.05}] $x2 [expr {$y+0.47}]
    R li $x1 [expr {$y+0.095}] $x2 [expr {$y+0.425}]
    R $c [expr {$x1+0.2}] [expr {$y+0.175}] [expr {$x2-0.2}] [expr {$y+0.345}]
    R mcon [expr {$x1+0.2}] [expr {$y+0.175}] [expr {$x2-0.2}] [expr {$y+0.345}]
    R m1 $x1 $y $x2 [expr {$y+0.52}]
}
# one side of a p-tap guard ring: a filled p-tap rectangle under m1 (0.52 wide or more)
proc ptapbox {x1 y1 x2 y2} {
    R psubdiff [expr {$x1+0.05}] [expr {$y1+0.05}] [expr {$x2-0.05}] [expr {$y2-0.05}]
    R li [expr {$x1+0.095}] [expr {$y1+0.095}] [expr {$x2-0.095}] [expr {$y2-0.095}]
    R psc [expr {$x1+0.175}] [expr {$y1+0.175}] [expr {$x2-0.175}] [expr {$y2-0.175}]
    R mcon [expr {$x1+0.175}] [expr {$y1+0.175}] [expr {$x2-0.175}] [expr {$y2-0.175}]
    R m1 $x1 $y1 $x2 $y2
}

# A MOS from the kit's generator, centred at x y, without its own guard ring (the tile's
# tap strips and the block's guard ring serve). Fingers are side by side in x, gates
# vertical; strip j (0..nf) of source/drain lies at x + (j - nf/2) * pitch. The calling
# script sets dev(NAME) to {model w l nf} for each device it places (w is one finger's width,
# as the kit's generators take it; NAME_suffix places another of NAME) and cur to the cell
# being drawn.
array set gcell {}
proc mos {name x y {opts {}}} {
    global dev gcell geo
    lassign $dev([regsub {_.*} $name {}]) model w l nf
    set key "$model $w $l $nf $opts"
    if {![info exists gcell($key)]} {
        set gcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 min_effl 0 {*}$opts]
    }
    # the generator centres the cell's extent, not the gate: a contact row on one side
    # only (topc/botc) shifts the gate away from it
    set gp [expr {[string match p* $model] ? 0.32 : 0.275}]
    set o [dict merge {topc 1 botc 1} $opts]
    set et [expr {[dict get $o topc] ? $gp + 0.165 : 0.13}]
    set eb [expr {[dict get $o botc] ? $gp + 0.165 : 0.13}]
    load $::cur
    box values 0 0 0 0
    getcell $gcell($key) child 0 0 parent [g $x]um [g [expr {$y + ($et - $eb) / 2.0}]]um
    identify $name
    select clear
    set he [expr {$l / 2.0}]
    set x [g $x]
    set geo($name) [dict create x $x y $y w $w l $l nf $nf pitch [expr {2*$he + 0.29}] \
        top [expr {$y + $w/2.0}] bot [expr {$y - $w/2.0}] \
        padt [expr {$y + $w/2.0 + $gp}] padb [expr {$y - $w/2.0 - $gp}] \
        half [expr {$nf * ($he + 0.145) + 0.145}]]
}
proc G {name key} { return [dict get $::geo($name) $key] }
proc strip {name j} {
    return [expr {[G $name x] + ($j - [G $name nf] / 2.0) * [G $name pitch]}]
}
# a MOS placed by its west edge (diffusion and end strips); returns its east edge
proc place {name west y opts} {
    lassign [lrange $::dev($name) 1 end] w l nf
    set he [expr {$l / 2.0}]
    mos $name [expr {$west + $nf*($he+0.145) + 0.145}] $y $opts
    return [expr {$west + 2*($nf*($he+0.145) + 0.145)}]  ;# east edge
}
proc width {name} {
    lassign [lrange $::dev($name) 1 end] w l nf
    set he [expr {$l / 2.0}]
    return [expr {2*($nf*($he+0.145) + 0.145)}]
}

# One unit of a row of unit devices on a shared gate line: the kit's one-finger MOS turned a
# quarter, centred at x y, so that its width runs along the row (x) and its gate along it too
# (poly y +- l/2); no gate contact (the row's poly line and end contacts serve). Its two
# strips' m1 pads (w wide, 0.23 tall) are centred at y +- sd; the row's units stand w + 0.27
# apart (diffusion spacing).
proc unit {name x y} {
    global dev gcell geo
    lassign $dev([regsub {_.*} $name {}]) model w l
    set key "$model $w $l 1 unit"
    if {![info exists gcell($key)]} {
        set gcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 guard 0 min_effl 0 topc 0 botc 0]
    }
    load $::cur
    box values 0 0 0 0
    getcell $gcell($key) 90 child 0 0 parent [g $x]um [g $y]um
    identify $name
    select clear
    set geo($name) [dict create x [g $x] y $y w $w l $l sd [expr {$l / 2.0 + 0.145}] \
        half [expr {$l / 2.0 + 0.29}]]
}

# a poly contact with li, mcon and its m1 pad, centred at x y
proc pcon {x y} {
    R poly [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    R pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# the same, narrow (poly 0.27 wide, its 0.08 overlap above and below the contact only), for a
# gate 0.44 from its neighbours' gates
proc pconv {x y} {
    R poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    R pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# m1 from a strip of a device to y (a rail, a bar)
proc link {name j y} {
    set x [strip $name $j]
    if {$y > [G $name y]} { set y1 [expr {[G $name top]-0.1}] } else { set y1 [expr {[G $name bot]+0.1}] }
    R m1 [expr {$x-0.115}] [expr {min($y,$y1)}] [expr {$x+0.115}] [expr {max($y,$y1)}]
}

# res_high_po unit strips side by side from the kit's generator, centred at x y; geometry
# recorded like a MOS's: strip i at x + (i - (n-1)/2) * pitch, heads at y +- hc
proc res {name x y n} {
    global dev gcell geo
    lassign $dev([regsub {_.*} $name {}]) model w l
    set key "$model $w $l $n"
    if {![info exists gcell($key)]} {
        set gcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nx $n guard 0]
    }
    load $::cur
    box values 0 0 0 0
    getcell $gcell($key) child 0 0 parent [g $x]um [g $y]um
    identify $name
    select clear
    set geo($name) [dict create x $x y $y n $n pitch [expr {$w + 0.48}] \
        hc [expr {($l - 0.16) / 2.0 + 1.08}] half [expr {$n * ($w + 0.48) / 2.0}]]
}
proc rstrip {name i} { return [expr {[G $name x] + ($i - ([G $name n] - 1) / 2.0) * [G $name pitch]}] }
proc rhead {name i end} { return [expr {[G $name y] + ($end eq "top" ? 1 : -1) * [G $name hc]}] }

# port labels on metal, from a list of name x y layer
proc ports {list} {
    foreach {p x y l} $list {
        box values [g $x]um [g $y]um [g $x]um [g $y]um
        label $p c $l
        port make
    }
}
# every cell's .mag and the GDS of the top cell into the working folder (build/layout/BLOCK
# under make layout), then quit
proc finish {top} {
    load $top
    select top cell
    writeall force
    gds write $top.gds
    quit -noprompt
}
