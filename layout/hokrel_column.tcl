# ==============================================================================
# hokrel_column.tcl - read column drawn from the kit's device generators
# ==============================================================================
# Run by `make layout` in build/layout: magic -dnull -noconsole with the kit's
# magicrc. Coordinates are in um, on the 5 nm grid.

# ------------------------------------------------------------------------------
# Column pitch
# ------------------------------------------------------------------------------
# Every cell is drawn in a 6.0 um frame moved in from the left edge by inset,
# and a grounded metal 2 shield runs along each side edge. Each bitline then
# couples to VSS rather than to the next column's bitline, so a column
# extracted alone carries its full bitline load. Shields of abutted columns
# merge into one line of twice shieldw.
set inset   0.2
set pitch   6.4
set shieldw 0.14

# ------------------------------------------------------------------------------
# Shape helpers
# ------------------------------------------------------------------------------
proc rabs {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc xin {x} { format %.3f [expr {$x + $::inset}] }
proc r {layer x1 y1 x2 y2} {
    rabs $layer [xin $x1] $y1 [xin $x2] $y2
}
# over the whole pitch, edge to edge
proc across {layer y1 y2} {
    rabs $layer 0 $y1 $::pitch $y2
}
# a port of the top cell, on a shape drawn in the top cell over the wire below
proc port {name layer x y} {
    r $layer [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
    lbl $name $layer $x $y
}
proc lbl {name layer x y} {
    set x [xin $x]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
# mcon with li and m1 pads, m1 pad tall (v) or wide (h)
proc mc {x y {dir v}} {
    r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r locali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    if {$dir eq "v"} {
        r metal1 [expr {$x-0.115}] [expr {$y-0.185}] [expr {$x+0.115}] [expr {$y+0.185}]
    } else {
        r metal1 [expr {$x-0.185}] [expr {$y-0.115}] [expr {$x+0.185}] [expr {$y+0.115}]
    }
}
proc v1 {x y} {
    r metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# device with its diffusion centred on x y; gate contact top, bottom or none.
# The generator places a cell by its lower-left corner, so dx and dy are the
# distances from that corner to the diffusion's centre in the generated cells
# (poly end cap 0.13, gate contact side 0.44, n-well margin 0.18 and 0.31 or
# 0.50). A kit whose generator draws otherwise shifts every device, and DRC
# and LVS then fail.
proc dev {name type w l x y gate} {
    set topc [expr {$gate eq "top"}]
    set botc [expr {$gate eq "bottom"}]
    if {$type eq "n"} {
        set dx [expr {$l/2.0 + 0.29}]
        set dy [expr {$w/2.0 + ($botc ? 0.44 : 0.13)}]
    } else {
        set dx [expr {$l/2.0 + 0.47}]
        set dy [expr {$w/2.0 + ($botc ? 0.50 : 0.31)}]
    }
    set x [xin $x]
    box [expr {$x-$dx}]um [expr {$y-$dy}]um [expr {$x-$dx}]um [expr {$y-$dy}]um
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc $topc botc $botc
}
# shields at both side edges, tied to VSS by a via at each y given. The
# cell's VSS metal 1 at that y must run across the pitch. Each via sits
# 0.03 um in from the edge, so that the metal 1 encloses it on both sides.
proc shields {height args} {
    set right [expr {$::pitch - $::shieldw}]
    rabs metal2 0 0 $::shieldw $height
    rabs metal2 $right 0 $::pitch $height
    foreach y $args {
        foreach {x1 x2} [list 0 0.32 [expr {$::pitch - 0.32}] $::pitch] {
            rabs metal1 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}]
            rabs via1 [expr {$x1+0.03}] [expr {$y-0.13}] [expr {$x2-0.03}] [expr {$y+0.13}]
        }
        rabs metal2 0 [expr {$y-0.16}] 0.29 [expr {$y+0.16}]
        rabs metal2 [expr {$::pitch - 0.29}] [expr {$y-0.16}] $::pitch [expr {$y+0.16}]
    }
}
# bitlines, 0.2 um wide so that a shield via passes them at 0.165 um
proc bitlines {y1 y2} {
    r metal2 0.255 $y1 0.455 $y2
    r metal2 5.545 $y1 5.745 $y2
}

proc ptap {x y} {
    r psubdiff [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
    r psubdiffcont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}
proc ntap {x y} {
    r nsubdiff [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
    r nsubdiffcont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}

# ------------------------------------------------------------------------------
# Bitcell, 6.4 x 3.85 um
# ------------------------------------------------------------------------------
set cellh 3.85
set ya 0.675
set yb 1.65
set yc 3.3

# rows shared by the cell and the load cell
proc cell_frame {} {
    global ya yb yc
    # access row
    dev pg0 n 0.42 2.0 1.5 $ya bottom
    dev pg1 n 0.42 2.0 4.5 $ya bottom
    across metal1 0.075 0.305
    mc 1.5 0.19 h
    mc 4.5 0.19 h
    foreach x {0.355 5.645} {
        mc $x $ya
        v1 $x $ya
    }
    # substrate tap and VSS rail
    ptap 1.2 $yb
    r locali 1.115 [expr {$yb-0.085}] 2.29 [expr {$yb+0.085}]
    across metal1 [expr {$yb-0.185}] [expr {$yb+0.185}]
    # metal 1 shields down the edges past the bitline contacts
    rabs metal1 0 0.445 $::shieldw $yb
    rabs metal1 [expr {$::pitch - $::shieldw}] 0.445 $::pitch $yb
    mc 1.2 $yb
    v1 3.0 $yb
    # n-well, its tap and VDD
    r nwell 0.3 2.4 5.0 3.85
    ntap 0.72 $yc
    r locali 0.635 [expr {$yc-0.085}] 1.44 [expr {$yc+0.085}]
    foreach x {1.355 4.645} { mc $x $yc }
    foreach x {2.0 4.0} { v1 $x $yc }
    r metal1 1.195 [expr {$yc-0.16}] 4.805 [expr {$yc+0.16}]
    # vertical lines
    bitlines 0 $::cellh
    shields $::cellh $yb
    r metal2 2.84 0 3.16 $::cellh
    r metal2 1.84 0 2.16 $::cellh
    r metal2 3.84 0 4.16 $::cellh
}

proc cell_bitcell {} {
    global ya yb yc
    load hokrel_bitcell
    cell_frame
    # storage nodes
    r locali 2.56 0.445 2.73 3.53
    r locali 3.27 0.445 3.44 3.53
    # pull-down and pull-up rows
    dev pd0 n 0.55 0.15 2.425 $yb none
    dev pd1 n 0.55 0.15 3.575 $yb none
    dev pu0 p 0.42 1.0 2.0 $yc none
    dev pu1 p 0.42 1.0 4.0 $yc none
    mc 2.205 $yb
    mc 3.795 $yb
    # inverter gates joined through the gap
    r poly 1.5 2.055 2.5 2.96
    r poly 3.5 2.055 4.5 2.96
    # cross-coupling, QB to the left gate and Q to the right gate
    r polycont 1.765 2.165 1.935 2.335
    r locali 1.765 2.08 1.935 2.42
    mc 1.85 2.25 h
    mc 3.355 2.25 h
    r metal1 1.735 2.065 3.47 2.435
    r polycont 4.065 2.675 4.235 2.845
    r locali 4.065 2.59 4.235 2.93
    mc 4.15 2.76 h
    mc 2.645 2.76 h
    r metal1 2.53 2.575 4.265 2.945
    # labels
    lbl BL metal2 0.355 1.0
    lbl BLB metal2 5.645 1.0
    lbl WL metal1 0.1 0.19
    lbl VDD metal2 2.0 2.0
    lbl VSS metal2 3.0 2.0
    lbl Q locali 2.645 1.1
    lbl QB locali 3.355 1.1
}

proc cell_bitcell_load {} {
    global ya yb yc
    load hokrel_bitcell_load
    cell_frame
    # BL side tied to VSS, BLB side to VDD
    r locali 2.56 0.445 2.73 [expr {$yb+0.085}]
    mc 2.645 $yb
    r locali 3.27 0.445 3.44 [expr {$yc+0.085}]
    r locali 3.27 [expr {$yc-0.085}] 4.73 [expr {$yc+0.085}]
    lbl BL metal2 0.355 1.0
    lbl BLB metal2 5.645 1.0
    lbl WL metal1 0.1 0.19
    lbl VDD metal2 2.0 2.0
    lbl VSS metal2 3.0 2.0
}

# ------------------------------------------------------------------------------
# Column periphery, 6.4 um wide, each cell from its own y = 0
# ------------------------------------------------------------------------------
# m2 tracks through the periphery, inside the shields: BL, VVDD, VSS, VVDD, BLB
proc rails {height {with_bitlines 1} {supply_top ""}} {
    if {$supply_top eq ""} { set supply_top $height }
    if {$with_bitlines} { bitlines 0 $height }
    r metal2 1.195 0 1.515 $supply_top
    r metal2 2.84 0 3.16 $height
    r metal2 4.485 0 4.805 $supply_top
}

proc cell_precharge {} {
    load hokrel_precharge
    set y 1.1
    set ys 2.08
    dev p0 p 0.42 0.15 0.575 $y top
    dev p1 p 0.42 0.15 5.425 $y top
    dev p2 p 0.42 0.15 3.0 $y top
    across nwell [expr {$y-1.02}] [expr {$y+0.72}]
    # gates
    across metal1 [expr {$y+0.38}] [expr {$y+0.68}]
    foreach x {0.575 3.0 5.425} { mc $x [expr {$y+0.53}] h }
    foreach x {0.355 5.645} { mc $x $y; v1 $x $y }
    # equalizer, reached from BL and BLB in metal 1 under the supply tracks
    foreach x {2.78 3.22} { mc $x $y }
    r metal1 0.355 [expr {$y-0.115}] 2.78 [expr {$y+0.115}]
    r metal1 3.22 [expr {$y-0.115}] 5.645 [expr {$y+0.115}]
    # supply rail below, reached by li from the outer devices
    set yr [expr {$y-0.6}]
    r locali 0.71 [expr {$yr-0.085}] 0.88 $y
    r locali 5.12 [expr {$yr-0.085}] 5.29 $y
    across metal1 [expr {$yr-0.15}] [expr {$yr+0.15}]
    foreach x {0.795 5.205 2.0} { mc $x $yr h }
    ntap 2.0 $yr
    foreach x {1.355 4.645} { v1 $x $yr }
    rails 2.3 1 2.0
    # VSS strap from the shields to the VSS track, 0.26 um tall to fit
    # between PRE_N and the wordline of row 0
    across metal1 [expr {$ys-0.13}] [expr {$ys+0.13}]
    r via1 2.87 [expr {$ys-0.13}] 3.13 [expr {$ys+0.13}]
    shields 2.3 $ys
    lbl PRE_N metal1 0.1 [expr {$y+0.53}]
    lbl BL metal2 0.355 2.1
    lbl BLB metal2 5.645 2.1
    lbl VVDD metal2 1.355 0.3
}

proc cell_write_driver {} {
    load hokrel_write_driver
    set y1 3.625
    set y2 2.125
    set yin 2.1
    set ym 1.35
    set yip 0.6
    # pull-down stacks, BL on the left and BLB on the right
    dev n1 n 1.0 0.15 0.575 $y1 top
    dev n2 n 1.0 0.15 0.575 $y2 bottom
    dev n3 n 1.0 0.15 5.425 $y1 top
    dev n4 n 1.0 0.15 5.425 $y2 bottom
    r locali 0.71 $y2 0.88 $y1
    r locali 5.12 $y2 5.29 $y1
    foreach x {0.355 5.645} { mc $x $y1; v1 $x $y1 }
    across metal1 [expr {$y1+0.625}] [expr {$y1+0.925}]
    foreach x {0.575 5.425} { mc $x [expr {$y1+0.775}] h }
    # data inverter, gates joined by poly with the contact to the left
    dev n0 n 0.42 0.15 2.0 $yin none
    dev p0 p 0.42 0.15 2.0 $yip none
    r poly 1.925 [expr {$yip+0.34}] 2.075 [expr {$yin-0.34}]
    r poly 1.43 [expr {$ym-0.135}] 2.075 [expr {$ym+0.135}]
    r polycont 1.515 [expr {$ym-0.085}] 1.685 [expr {$ym+0.085}]
    r locali 1.515 [expr {$ym-0.165}] 1.685 [expr {$ym+0.165}]
    r locali 2.135 $yip 2.305 $yin
    across nwell 0 1.2
    # DN to the inverter and the BL-side stack, DT to the BLB-side stack
    r metal1 0 [expr {$ym-0.15}] 1.8 [expr {$ym+0.15}]
    mc 0.575 $ym h
    mc 1.6 $ym h
    r metal1 2.1 [expr {$ym-0.15}] 5.6 [expr {$ym+0.15}]
    mc 2.22 $ym h
    mc 5.425 $ym h
    # VSS row
    across metal1 [expr {$y2-0.15}] [expr {$y2+0.15}]
    foreach x {0.355 5.645 1.78 3.6} { mc $x $y2 }
    ptap 3.6 $y2
    v1 3.0 $y2
    v1 5.145 $y2
    r metal2 5.045 0 5.245 $y2
    # VVDD
    mc 1.78 $yip
    ntap 0.9 $yip
    r locali 0.815 [expr {$yip-0.085}] 1.865 [expr {$yip+0.085}]
    r metal1 1.195 [expr {$yip-0.16}] 1.895 [expr {$yip+0.16}]
    v1 1.355 $yip
    rails 4.8
    shields 4.8 $y2
    lbl DN metal1 0.1 $ym
    lbl WE metal1 0.1 [expr {$y1+0.775}]
    lbl BL metal2 0.355 4.6
    lbl BLB metal2 5.645 4.6
    lbl VVDD metal2 1.355 4.6
    lbl VSS metal2 3.0 4.6
}

proc cell_sense_amp {} {
    load hokrel_sense_amp
    # rows, from the top
    set height 9.45
    set ys   9.30
    set yi   8.70
    set ysae 7.96
    set yt   7.10
    set ytt  6.00
    set yst  5.20
    set yl   4.55
    set ysc  3.90
    set ytl  2.60
    set yu   0.80

    # n-well tap on a VVDD strap above the isolation devices
    ntap 3.0 $ys
    r metal1 1.195 [expr {$ys-0.15}] 4.805 [expr {$ys+0.15}]
    mc 3.0 $ys h
    foreach x {1.355 4.645} { v1 $x $ys }

    # input isolation, gates down on the SAE line
    dev p0 p 0.84 0.15 0.575 $yi bottom
    dev p1 p 0.84 0.15 5.425 $yi bottom
    across nwell [expr {$yi-0.92}] $height
    foreach x {0.355 5.645} { mc $x $yi; v1 $x $yi }
    mc 0.795 $yi
    mc 5.205 $yi
    r metal1 0.68 [expr {$yi-0.15}] 2.56 [expr {$yi+0.15}]
    r metal1 3.44 [expr {$yi-0.15}] 5.32 [expr {$yi+0.15}]
    v1 2.4 $yi
    v1 3.6 $yi
    across metal1 [expr {$ysae-0.13}] [expr {$ysae+0.13}]
    foreach x {0.575 5.425} { mc $x $ysae h }

    # tail under the SAE line, its gate reached by a short li riser
    dev n2 n 0.6 0.15 2.0 $yt top
    r locali 1.915 [expr {$yt+0.49}] 2.085 $ysae
    mc 2.0 $ysae h
    mc 2.22 $yt
    across metal1 [expr {$yt-0.15}] [expr {$yt+0.15}]
    ptap 4.0 $yt
    mc 4.0 $yt
    v1 5.145 $yt
    r metal2 5.045 [expr {$yt-0.16}] 5.245 $height
    r locali 1.695 [expr {$ytt-0.085}] 1.865 $yt

    # latch pair, A B B A in one row, A = XN0 (drain ST), B = XN1 (drain SC).
    # The order gives both devices the same centroid, on the column axis.
    # ST and SC are mirror images: one m1 line each, of the same length, one
    # above and one below the row, and one m2 line each at the same distance
    # from the axis. The upper TAIL line sits 0.5 um from ST and the lower one
    # 1.0 um from SC, which gives both nodes the same extracted coupling to
    # TAIL (0.77 fF); at 1.0 um each, SC had 0.11 fF more and the amplifier a
    # systematic offset of 3.6 mV.
    foreach {name x} {n0a 0.9 n1a 2.3 n1b 3.7 n0b 5.1} {
        dev $name n 0.75 0.5 $x $yl none
    }
    foreach x {0.9 5.1} {
        r poly [expr {$x-0.25}] [expr {$ysc-0.165}] [expr {$x+0.25}] [expr {$yl-0.5}]
        r polycont [expr {$x-0.085}] [expr {$ysc-0.085}] [expr {$x+0.085}] [expr {$ysc+0.085}]
        r locali [expr {$x-0.085}] [expr {$ysc-0.165}] [expr {$x+0.085}] [expr {$ysc+0.165}]
        mc $x $ysc h
    }
    foreach x {2.3 3.7} {
        r poly [expr {$x-0.25}] [expr {$yl+0.5}] [expr {$x+0.25}] [expr {$yst+0.165}]
        r polycont [expr {$x-0.085}] [expr {$yst-0.085}] [expr {$x+0.085}] [expr {$yst+0.085}]
        r locali [expr {$x-0.085}] [expr {$yst-0.165}] [expr {$x+0.085}] [expr {$yst+0.165}]
        mc $x $yst h
    }
    foreach x {1.295 4.705} {
        r locali [expr {$x-0.085}] $yl [expr {$x+0.085}] [expr {$yst+0.085}]
        mc $x $yst h
    }
    foreach x {1.905 4.095} {
        r locali [expr {$x-0.085}] [expr {$ysc-0.085}] [expr {$x+0.085}] $yl
        mc $x $ysc h
    }
    foreach x {0.505 2.695 3.305 5.495} {
        r locali [expr {$x-0.085}] [expr {$ytl-0.085}] [expr {$x+0.085}] [expr {$ytt+0.085}]
        mc $x $ytl h
        mc $x $ytt h
    }
    r metal1 0.75 [expr {$yst-0.15}] 5.25 [expr {$yst+0.15}]
    r metal1 0.75 [expr {$ysc-0.15}] 5.25 [expr {$ysc+0.15}]
    v1 2.4 $yst
    v1 3.6 $ysc
    foreach y [list $ytt $ytl] {
        r locali 0.47 [expr {$y-0.085}] 5.53 [expr {$y+0.085}]
        r metal1 0.37 [expr {$y-0.15}] 5.63 [expr {$y+0.15}]
    }

    # cross-coupled pull-ups, point symmetric about the column axis
    dev p2 p 0.6 0.15 1.575 $yu top
    dev p3 p 0.6 0.15 4.425 $yu bottom
    foreach x {1.355 4.645} { mc $x $yu; v1 $x $yu }
    mc 1.795 $yu
    mc 4.205 $yu
    r metal1 1.68 [expr {$yu-0.15}] 2.56 [expr {$yu+0.15}]
    r metal1 3.44 [expr {$yu-0.15}] 4.32 [expr {$yu+0.15}]
    v1 2.4 $yu
    v1 3.6 $yu
    mc 1.575 [expr {$yu+0.62}] h
    r metal1 1.39 [expr {$yu+0.47}] 3.76 [expr {$yu+0.77}]
    v1 3.6 [expr {$yu+0.62}]
    mc 4.425 [expr {$yu-0.62}] h
    r metal1 2.24 [expr {$yu-0.77}] 4.61 [expr {$yu-0.47}]
    v1 2.4 [expr {$yu-0.62}]
    ntap 0.5 $yu
    ntap 5.5 $yu
    r locali 0.415 [expr {$yu-0.085}] 1.44 [expr {$yu+0.085}]
    r locali 4.56 [expr {$yu-0.085}] 5.585 [expr {$yu+0.085}]
    across nwell [expr {$yu-0.8}] [expr {$yu+0.8}]

    # outputs and supplies
    r metal2 2.3 0 2.5 [expr {$yi+0.16}]
    r metal2 3.5 0 3.7 [expr {$yi+0.16}]
    bitlines [expr {$yi-0.16}] $height
    shields $height $yt
    r metal2 1.195 0 1.515 $height
    r metal2 4.485 0 4.805 $height
    lbl ST metal2 2.4 0.1
    lbl SC metal2 3.6 0.1
    lbl SAE metal1 0.1 $ysae
    lbl BL metal2 0.355 [expr {$height-0.1}]
    lbl BLB metal2 5.645 [expr {$height-0.1}]
    lbl VVDD metal2 1.355 [expr {$height-0.1}]
    lbl VSS metal2 5.145 [expr {$height-0.1}]
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
}

proc column {top rowcells} {
    global cellh
    load $top
    set row 0
    foreach c $rowcells {
        place $c XC$row 0 [expr {$row*$cellh}]
        port WL$row metal1 0.1 [expr {$row*$cellh+0.19}]
        incr row
    }
    # periphery below row 0, precharge 2.3 um, write driver 4.8 um, amplifier 9.45 um
    place hokrel_precharge XPRE 0 -2.3
    place hokrel_write_driver XWD 0 -7.1
    place hokrel_sense_amp XSA 0 -16.55
    set ytop [expr {16*$cellh}]
    port VDD metal2 2.0 [expr {$ytop-0.2}]
    port VSS metal2 3.0 [expr {$ytop-0.2}]
    port VVDD metal2 1.355 -1.3
    port PRE_N metal1 0.1 -0.67
    port WE metal1 0.1 -2.7
    port DN metal1 0.1 -5.75
    port SAE metal1 0.1 -8.59
    port ST metal2 2.4 -16.45
    port SC metal2 3.6 -16.45
    if {$top ne "hokrel_column"} {
        port BL metal2 0.355 1.0
        port BLB metal2 5.645 1.0
    }
}

# ------------------------------------------------------------------------------
# Build, check and write
# ------------------------------------------------------------------------------
cell_bitcell
cell_bitcell_load
cell_precharge
cell_write_driver
cell_sense_amp
column hokrel_column [lrepeat 16 hokrel_bitcell]
column hokrel_column_load [concat [lrepeat 15 hokrel_bitcell_load] hokrel_bitcell]
column hokrel_column_replica [lrepeat 16 hokrel_bitcell_load]

set errors 0
foreach top {hokrel_column hokrel_column_load hokrel_column_replica} {
    load $top
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "magic drc $top: $count"
    incr errors $count
}
writeall force
foreach top {hokrel_bitcell hokrel_bitcell_load hokrel_precharge hokrel_write_driver
             hokrel_sense_amp hokrel_column hokrel_column_load hokrel_column_replica} {
    load $top
    gds write $top.gds
}
foreach top {hokrel_column hokrel_column_load hokrel_column_replica} {
    load $top
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $top.spice
}
if {$errors > 0} {
    puts "magic drc errors: $errors"
    exit 1
}
quit -noprompt
