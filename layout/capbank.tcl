# Switched capacitor bank layout

set cell capbank
drc off
snap internal
load $cell

# Draw one rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a square of side s centred on x y
proc pad {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack vias at x y from one metal to another (1 = met1 ... 4 = met4)
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        switch $m {
            1 {
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                pad via1 $x $y 0.26
            }
            2 {pad metal2 $x $y 0.40; pad metal3 $x $y 0.40; pad via2 $x $y 0.28}
            3 {pad metal3 $x $y 0.50; pad metal4 $x $y 0.50; pad via3 $x $y 0.32}
        }
    }
}

# Tie a guard ring to met1 at x y
proc tap {x y} {
    pad metal1 $x $y 0.29
    pad viali $x $y 0.17
}

# Place a kit device centred on x y in a Magic orientation (0, 90, 90v, h, 180)
proc device {gen name x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# Locate a fet's source/drain stripe i and gate finger i
proc sdx {x l nf i} {expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}}
proc gx {x l nf i} {expr {$x + ($i + 0.5 - $nf / 2.0) * ($l + 0.29)}}

# Join the gate contacts on one side (1 top, -1 bottom) with met1, return the bar's mid y
proc gatebar {x y w l nf {side 1}} {
    set half [expr {$l < 0.29 ? 0.145 : $l / 2.0 - 0.02}]
    set ym [expr {$y + $side * ($w / 2.0 + 0.275)}]
    set yout [expr {$ym + $side * 0.205}]
    rect metal1 [expr {[gx $x $l $nf 0] - $half}] [expr {$ym - $side * 0.115}] \
        [expr {[gx $x $l $nf [expr {$nf - 1}]] + $half}] $yout
    return $ym
}

# Join stripes of one parity (0 even, 1 odd, 2 all) with a met2 bar at y
proc sdbar {x l nf parity y x1 x2} {
    for {set i 0} {$i <= $nf} {incr i} {
        if {$parity == 2 || $i % 2 == $parity} {stack [sdx $x $l $nf $i] $y 1 2}
    }
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Draw a static inverter at x y, input on a met3 drop to yin, output on a met3 riser from y1 to y2
proc inverter {name x y yin y1 y2} {
    device sky130_fd_pr__pfet_01v8 ${name}p $x [expr {$y + 2}] 0 w 0.84 l 0.15
    device sky130_fd_pr__nfet_01v8 ${name}n $x [expr {$y - 2}] 0 w 0.42 l 0.15

    # gates
    gatebar $x [expr {$y + 2}] 0.84 0.15 1
    gatebar $x [expr {$y - 2}] 0.42 0.15 1 -1
    rect metal1 [expr {$x - 0.145}] [expr {$y - 1.63}] [expr {$x + 0.145}] [expr {$y + 1.42}]
    rect metal1 [expr {$x - 1.8}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    stack [expr {$x - 1.8}] $y 1 3
    rect metal3 [expr {$x - 2.0}] $y [expr {$x - 1.6}] $yin
    stack [expr {$x - 1.8}] $yin 2 3

    # drains
    stack [expr {$x + 0.22}] [expr {$y + 2}] 1 2
    stack [expr {$x + 0.22}] [expr {$y - 2}] 1 2
    rect metal2 [expr {$x + 0.09}] [expr {$y - 2}] [expr {$x + 0.35}] [expr {$y + 2}]
    rect metal2 [expr {$x + 0.09}] [expr {$y - 0.16}] [expr {$x + 1.8}] [expr {$y + 0.16}]
    stack [expr {$x + 1.8}] $y 2 3
    rect metal3 [expr {$x + 1.6}] $y1 [expr {$x + 2.0}] $y2
    stack [expr {$x + 1.8}] $y1 2 3
    stack [expr {$x + 1.8}] $y2 2 3

    # sources and wells to the rails
    stack [expr {$x - 0.22}] [expr {$y + 2}] 1 2
    stack [expr {$x - 0.22}] [expr {$y + 3.205}] 1 2
    rect metal2 [expr {$x - 0.35}] [expr {$y + 2}] [expr {$x - 0.09}] [expr {$y + 3.205}]
    stack [expr {$x - 0.22}] [expr {$y - 2}] 1 2
    stack [expr {$x - 0.22}] [expr {$y - 2.995}] 1 2
    rect metal2 [expr {$x - 0.35}] [expr {$y - 2.995}] [expr {$x - 0.09}] [expr {$y - 2}]
    tap $x [expr {$y + 3.205}]
    tap $x [expr {$y - 2.995}]
}

# Floorplan: outp in the upper half (s = 1), outn its mirror image about y = 0 (s = -1)
set pitch 5.8
set bankx 67.5
set compx 50.0
set ymim 4.555

# Run each tank bus along the outer edge of its top plates, which keeps outp and outn 11 um apart.
set ybus 6.45
set yres 50.0
proc bitline {k} {expr {0.5 * ($k - 2)}}
proc biasline {k} {expr {93.0 + 0.6 * $k}}
set yrail 96.8

# Bank order: the binary ruler puts every bit's centroid on the middle column
set order {}
for {set slot 1} {$slot <= 31} {incr slot} {
    set bit 0
    while {$slot % (1 << ($bit + 1)) == 0} {incr bit}
    lappend order [expr {4 - $bit}]
}
set bankend [expr {$bankx + 30 * $pitch}]

# Draw the bank units
set unit 0
foreach bit $order {
    set x [expr {$bankx + $unit * $pitch}]
    set u u$unit
    device sky130_fd_pr__nfet_01v8 ${u}sw $x 0 0 w 4 l 0.15 nf 3

    # Join the bottom gate contacts (outer fingers) to the top one (middle finger) on both sides, so the gate
    # couples equally to the outer bankp and bankn stripes.
    rect metal1 [expr {$x - 1.3}] -2.39 [expr {$x + 1.3}] -2.16
    rect metal1 [expr {$x - 1.3}] 2.16 [expr {$x + 1.3}] 2.39
    rect metal1 [expr {$x - 1.3}] -2.39 [expr {$x - 1.0}] 2.39
    rect metal1 [expr {$x + 1.0}] -2.39 [expr {$x + 1.3}] 2.39
    stack [expr {$x + 1.15}] [bitline $bit] 1 2

    foreach s {1 -1} side {p n} orient {90 90v} {
        device sky130_fd_pr__cap_mim_m3_1 ${u}mim$side $x [expr {$s * $ymim}] $orient w 4.25 l 4.25
        device sky130_fd_pr__res_high_po_0p35 ${u}bias$side [expr {$x - 0.6}] [expr {$s * $yres}] 0 w 0.35 l 80

        # switch stripes: bankp on the even ones, bankn on the odd ones
        foreach dx [dict get {1 {-0.72 0.24} -1 {-0.24 0.72}} $s] {stack [expr {$x + $dx}] [expr {$s * 1.8}] 1 2}
        rect metal2 [expr {$x - 0.85}] [expr {$s * 1.64}] [expr {$x + 0.85}] [expr {$s * 1.96}]

        # bottom plate down onto the bar, bias resistor from the bar under the plate
        stack [expr {$x - 0.24}] [expr {$s * 1.8}] 2 3
        rect metal2 [expr {$x - 0.75}] [expr {$s * 1.8}] [expr {$x - 0.35}] [expr {$s * 9.0}]
        stack [expr {$x - 0.6}] [expr {$s * 9.0}] 1 2

        # far end of the resistor to the inverted bit line
        rect metal1 [expr {$x - 0.73}] [expr {$s * 91.0}] [expr {$x - 0.47}] [expr {$s * [biasline $bit]}]
        stack [expr {$x - 0.6}] [expr {$s * [biasline $bit]}] 1 2

        # Reach the top plate through a met4 tab beside it, because via4 can't stack on the plate's MIM contacts.
        rect metal4 [expr {$x + 1.5}] [expr {$s * ($ybus - 0.59)}] [expr {$x + 3.13}] [expr {$s * ($ybus + 0.59)}]
        rect via4 [expr {$x + 1.95}] [expr {$s * ($ybus - 0.59)}] [expr {$x + 3.13}] [expr {$s * ($ybus + 0.59)}]
    }
    incr unit
}

# Draw the compensation units, cc0 between the two cc1 units of each half
set cunits {{1 0 16.5} {0 0 45.0} {1 1 73.5}}
proc compline {seg} {expr {19.5 + $seg}}
foreach s {1 -1} side {p n} orient {h 180} {
    foreach cu $cunits {
        lassign $cu seg idx yc
        set y [expr {$s * $yc}]
        set u c$seg$idx$side
        device sky130_fd_pr__cap_mim_m3_1 ${u}mim $compx $y $orient w 26 l 26
        device sky130_fd_pr__nfet_01v8 ${u}cap [expr {$compx + 0.73}] $y 0 w 5 l 0.5 nf 28
        device sky130_fd_pr__res_high_po_0p69 ${u}res [expr {$compx - 16}] $y 0 w 0.69 l 2.8

        # Put the MOS capacitor under the plate, whose met3 already carries its gate net, to save area.
        set yg [gatebar [expr {$compx + 0.73}] $y 5 0.5 28 $s]
        rect metal1 [expr {$compx - 16.3}] [expr {$yg - 0.115}] [expr {$compx - 10.0}] [expr {$yg + 0.115}]
        stack [expr {$compx - 13.0}] $yg 1 3

        # gate resistor to its segment line
        set yr [expr {$y - $s * 2.4}]
        rect metal1 [compline $seg] [expr {$yr - 0.15}] [expr {$compx - 16}] [expr {$yr + 0.15}]
        stack [compline $seg] $yr 1 3

        # MOS capacitor stripes and ring to the vss riser
        sdbar [expr {$compx + 0.73}] 0.5 28 2 $y 31.0 [expr {$compx + 12.0}]
        tap [expr {$compx + 0.73 - 11.63}] $y
        stack [expr {$compx + 0.73 - 11.63}] $y 1 2
        stack 31.2 $y 2 3

        # top plate to the tank strap through a tab above the plate
        rect metal4 [expr {$compx + 0.14}] [expr {$y + $s * 12.5}] [expr {$compx + 1.32}] [expr {$y + $s * 14.23}]
        rect via4 [expr {$compx + 0.14}] [expr {$y + $s * 13.05}] [expr {$compx + 1.32}] [expr {$y + $s * 14.23}]
    }

    # Keep the tank on met5 over its own top plates, away from substrate and from the bottom plates.
    rect metal5 [expr {$compx - 0.77}] [expr {$s * ($ybus - 0.8)}] [expr {$bankend + 3.25}] [expr {$s * ($ybus + 0.8)}]
    rect metal5 [expr {$compx - 0.77}] [expr {$s * ($ybus - 0.8)}] [expr {$compx + 2.23}] [expr {$s * 87.9}]
}
rect metal3 [expr {[compline 0] - 0.2}] -42.6 [expr {[compline 0] + 0.2}] 42.6
rect metal3 [expr {[compline 1] - 0.2}] -71.1 [expr {[compline 1] + 0.2}] 71.1

# Bit lines, inverted bit lines and the supply lines along the edges
set rightx [expr {$bankend + 9.0}]
for {set k 0} {$k < 5} {incr k} {
    set xk [expr {$rightx + 5 * $k}]
    rect metal2 0 [expr {[bitline $k] - 0.1}] [expr {$xk - 1.6}] [expr {[bitline $k] + 0.1}]
    foreach s {1 -1} {
        rect metal2 [expr {$bankx - 1}] [expr {$s * [biasline $k] - 0.15}] [expr {$xk + 2.0}] [expr {$s * [biasline $k] + 0.15}]
    }
}
rect metal2 0 [expr {$yrail - 0.5}] [expr {$rightx - 4.3}] [expr {$yrail + 0.5}]
rect metal2 0 [expr {-$yrail - 0.5}] [expr {$rightx - 3.6}] [expr {-$yrail + 0.5}]

# Bit inverters at the right end, each output rising to both of its bias lines
set yinv 8.0
for {set k 0} {$k < 5} {incr k} {
    inverter inv$k [expr {$rightx + 5 * $k}] $yinv [bitline $k] [expr {-[biasline $k]}] [biasline $k]
}
rect metal1 [expr {$rightx - 4.5}] [expr {$yinv + 3.05}] [expr {$rightx + 22}] [expr {$yinv + 3.36}]
rect metal1 [expr {$rightx - 4.5}] [expr {$yinv - 3.15}] [expr {$rightx + 22}] [expr {$yinv - 2.84}]
rect metal3 [expr {$rightx - 4.7}] [expr {$yinv + 3.205}] [expr {$rightx - 4.3}] $yrail
stack [expr {$rightx - 4.5}] [expr {$yinv + 3.205}] 1 3
stack [expr {$rightx - 4.5}] $yrail 2 3
rect metal3 [expr {$rightx - 4.0}] [expr {$yinv - 2.995}] [expr {$rightx - 3.6}] -$yrail
stack [expr {$rightx - 3.8}] [expr {$yinv - 2.995}] 1 3
stack [expr {$rightx - 3.8}] -$yrail 2 3

# Segment switches, park devices and inverters
foreach seg {0 1} ys {7.0 -7.0} {
    device sky130_fd_pr__nfet_01v8 sn$seg 6 $ys 0 w 10 l 0.15
    device sky130_fd_pr__pfet_01v8 sp$seg 12 $ys 0 w 10 l 0.15
    device sky130_fd_pr__nfet_01v8 pk$seg 18 $ys 0 w 1 l 0.15
    device sky130_fd_pr__pfet_01v8 ic${seg}p 26 [expr {$ys + 2}] 0 w 0.84 l 0.15
    device sky130_fd_pr__nfet_01v8 ic${seg}n 26 [expr {$ys - 2}] 0 w 0.42 l 0.15

    # Widen the unused gate contacts, which alone fall under the met1 minimum area.
    gatebar 6 $ys 10 0.15 1
    gatebar 12 $ys 10 0.15 1 -1
    gatebar 18 $ys 1 0.15 1 -1
    gatebar 26 [expr {$ys + 2}] 0.84 0.15 1
    gatebar 26 [expr {$ys - 2}] 0.42 0.15 1 -1

    # comp_k: drains to the segment line
    foreach xd {6.22 12.22 18.22} {stack $xd [expr {$ys + 0.25}] 1 2}
    set xc [compline $seg]
    rect metal2 6.06 [expr {$ys + 0.09}] [expr {$xc + 0.2}] [expr {$ys + 0.41}]
    stack $xc [expr {$ys + 0.25}] 2 3

    # vcomp: select sources
    foreach xs {5.78 11.78} {stack $xs [expr {$ys + 2}] 1 2}
    rect metal2 1.8 [expr {$ys + 1.84}] 11.94 [expr {$ys + 2.16}]
    stack 2 [expr {$ys + 2}] 2 3

    # cc_kb: inverter output to the pfet and park gates
    stack 12 [expr {$ys + 5.32}] 1 2
    stack 18 [expr {$ys + 0.82}] 1 2
    rect metal2 17.87 [expr {$ys + 0.82}] 18.13 [expr {$ys + 5.32}]
    stack 26.22 [expr {$ys + 2}] 1 2
    stack 26.22 [expr {$ys - 2}] 1 2
    rect metal2 26.09 [expr {$ys - 2}] 26.35 [expr {$ys + 5.48}]
    rect metal2 11.84 [expr {$ys + 5.16}] 26.38 [expr {$ys + 5.48}]

    # cc_k: nfet select gate and inverter input
    stack 6 [expr {$ys - 5.32}] 1 2
    rect metal2 0 [expr {$ys - 5.48}] 24.36 [expr {$ys - 5.16}]
    rect metal2 24.07 [expr {$ys - 5.48}] 24.33 $ys
    stack 24.2 $ys 1 2
    rect metal1 24.2 [expr {$ys - 0.16}] 26.145 [expr {$ys + 0.16}]
    rect metal1 25.855 [expr {$ys - 1.63}] 26.145 [expr {$ys + 1.42}]

    # rails: vdd to the pfet wells and inverter source, vss to the park and inverter sources
    tap 12.79 [expr {$ys + 2}]
    rect metal1 12.645 [expr {$ys + 1.855}] 12.935 [expr {$ys + 3.36}]
    rect metal1 12.645 [expr {$ys + 3.05}] 31.5 [expr {$ys + 3.36}]
    tap 26 [expr {$ys + 3.205}]
    stack 25.78 [expr {$ys + 2}] 1 2
    stack 25.78 [expr {$ys + 3.205}] 1 2
    rect metal2 25.65 [expr {$ys + 2}] 25.91 [expr {$ys + 3.205}]
    rect metal1 14 [expr {$ys - 3.15}] 31.5 [expr {$ys - 2.84}]
    tap 26 [expr {$ys - 2.995}]
    stack 25.78 [expr {$ys - 2}] 1 2
    stack 25.78 [expr {$ys - 2.995}] 1 2
    rect metal2 25.65 [expr {$ys - 2.995}] 25.91 [expr {$ys - 2}]
    stack 17.78 [expr {$ys - 0.25}] 1 2
    stack 17.78 [expr {$ys - 2.995}] 1 2
    rect metal2 17.65 [expr {$ys - 2.995}] 17.91 [expr {$ys - 0.25}]
    tap 18 [expr {$ys - 1.285}]
    rect metal1 17.855 [expr {$ys - 2.995}] 18.145 [expr {$ys - 1.285}]

    # rail joints to the supply risers
    stack 30.5 [expr {$ys + 3.205}] 1 3
    stack 31.2 [expr {$ys - 2.995}] 1 3
}

# vcomp riser, supply risers to the edge lines
rect metal3 1.8 -5.0 2.2 9.0
rect metal3 30.3 [expr {-7.0 + 3.205}] 30.7 $yrail
stack 30.5 $yrail 2 3
rect metal3 31.0 -$yrail 31.4 73.5
stack 31.2 -$yrail 2 3

# Ports
proc pin {name layer x y} {
    pad $layer $x $y 0.3
    label $name c $layer
    port make
}
set xmid [expr {$bankx + 15 * $pitch}]
pin outp metal5 $xmid $ybus
pin outn metal5 $xmid -$ybus
for {set k 0} {$k < 5} {incr k} {pin b$k metal2 0.3 [bitline $k]}
pin vcomp metal3 2.0 2.0
pin cc0 metal2 0.3 [expr {7.0 - 5.32}]
pin cc1 metal2 0.3 [expr {-7.0 - 5.32}]
pin vdd metal2 0.3 $yrail
pin vss metal2 0.3 -$yrail

# Write the cell
select top cell
lassign [box values] x1 y1 x2 y2
set width [expr {($x2 - $x1) * 0.005}]
set height [expr {($y2 - $y1) * 0.005}]
puts [format "capbank: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
writeall force
gds write $cell.gds
puts "capbank: wrote $cell.mag and $cell.gds in [pwd]"
