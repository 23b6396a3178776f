# ==============================================================================
# slicer3.tcl  Layout of three StrongARM slicers of one phase
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slicer3.tcl
#
# Every device is one of the kit's generators with its gate contacts on top.
# Every terminal leaves the device row on a Metal2 riser and lands on its
# net's Metal3 track in the channel above the row, so no two nets share a
# riser column and no wire crosses another on the same metal.

file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag *.gds] {
    file delete $stale
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc um {value} { return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.12}] [expr {$x + 0.15}] [expr {$y + 0.12}]
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# A riser is a Metal2 column from a terminal at (x, y) to the net's track.
proc riser {x y net} {
    lappend ::risers [list $x $y $net]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Places a generator with its active area's left edge at ::cursor. The
# stripes alternate between the nets even and odd, and the gate bar is
# carried to a pad right of the last stripe.
proc device {name model w l nf even odd gate} {
    if {$model eq "sg13_lv_pmos"} {
        set margin_x 0.31
        set margin_y 0.31
    } else {
        set margin_x 0.0
        set margin_y 0.18
    }
    set x [expr {$::cursor - $margin_x}]
    box [um $x] [um 0] [um $x] [um 0]
    magic::gencell sg13g2::$model $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        conn_gates 1 viasrc 100 viadrn 100 viagate 0

    set pitch [expr {$l + 0.38}]
    set first [expr {$::cursor + 0.15}]
    set middle [expr {$margin_y + $w / 2.0}]
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set net [expr {$stripe % 2 == 0 ? $even : $odd}]
        set x [expr {$first + $stripe * $pitch}]
        riser $x $middle $net

        # The generator's contact strip on a narrow finger is short of the
        # Metal1 minimum area, so it is lengthened downward, away from the gate bar.
        if {$w < 0.6} {
            set crest [expr {$margin_y + $w - 0.045}]
            rect metal1 [expr {$x - 0.15}] [expr {$crest - 0.33}] [expr {$x + 0.15}] $crest
        }
    }

    set last [expr {$first + $nf * $pitch}]
    set bar [expr {$margin_y + $w + 0.14}]
    set pad [expr {$last + $::gate_gap}]
    rect metal1 [expr {$last - 0.2}] $bar [expr {$pad + 0.15}] [expr {$bar + 0.16}]
    rect metal1 [expr {$pad - 0.15}] $bar [expr {$pad + 0.15}] [expr {$bar + 0.24}]
    rect via1   [expr {$pad - 0.10}] [expr {$bar + 0.02}] [expr {$pad + 0.10}] [expr {$bar + 0.22}]
    riser $pad [expr {$bar - 0.03}] $gate

    set ::top [expr {max($::top, $margin_y + $w + 0.37)}]
    set ::cursor [expr {$pad + 0.45}]
}

# A substrate or well tap under a zone, joined to its net at the zone's left.
proc tap {kind net x0 x1} {
    if {$kind eq "ptap"} {
        rect psd [expr {$x0 - 0.1}] -1.0 [expr {$x1 + 0.1}] -0.5
        rect psc $x0 -0.9 $x1 -0.6
        via1_at [expr {$x0 + 0.3}] -0.75
        riser [expr {$x0 + 0.3}] -0.75 $net
    } else {
        rect nsd [expr {$x0 - 0.1}] -1.7 [expr {$x1 + 0.1}] -0.5
        rect nsc $x0 -1.6 $x1 -0.6
        via1_at [expr {$x0 + 0.3}] -1.1
        riser [expr {$x0 + 0.3}] -1.1 $net
    }
}

proc zone_start {} {
    set ::zone $::cursor
    set ::cursor [expr {$::cursor + 0.9}]
}

# A PMOS zone in one n-well, tapped to its net under the zone.
proc well_open {} {
    set ::island $::cursor
    zone_start
}

proc well_close {net} {
    tap ntap $net $::zone [expr {$::cursor - 0.45}]
    rect nwell [expr {$::island - 0.4}] -2.0 $::cursor [expr {$::top - 0.06}]
}

# ------------------------------------------------------------------------------
# One slicer
# ------------------------------------------------------------------------------
load slicer -silent
set gate_gap 0.45
set risers {}
set top 0.0
set cursor 0.0

# PMOS on VDD: sign select and trim pull-ups, beside their NMOS halves
well_open
device XMGP  sg13_lv_pmos 0.3 0.13 1 POS VDD TRIM5
foreach side {P N} sign {POS TRIM5} {
    foreach bit {0 1 2 3 4} width {0.3 0.6 1.2 1.2 1.2} fingers {1 1 1 2 4} {
        device XU$side$bit sg13_lv_pmos $width 0.13 $fingers Z$side$bit VDD TRIM$bit
        device XV$side$bit sg13_lv_pmos $width 0.13 $fingers Z$side$bit VDD $sign
    }
}
well_close VDD

# trim gating, NMOS
set cursor [expr {$cursor + 1.5}]
zone_start
device XMGN  sg13_lv_nmos 0.3 0.13 1  POS  VSS  TRIM5
foreach side {P N} sign {POS TRIM5} {
    foreach bit {0 1 2 3 4} width {0.3 0.6 1.2 1.2 1.2} fingers {1 1 1 2 4} {
        device XB$side$bit sg13_lv_nmos $width 0.13 $fingers Z$side$bit W$side$bit TRIM$bit
        device XS$side$bit sg13_lv_nmos $width 0.13 $fingers W$side$bit VSS $sign
    }
}

# Trim capacitors of both sides interleaved bit by bit, between dummies, so
# that DP and DN see the same gradient. Bits 2 to 4 are 1, 2 and 4 fingers of
# 1.2 um, which keeps the array and the DP and DN tracks short.
device XDC0 sg13_lv_nmos 1.2 0.26 1 VSS VSS VSS
foreach bit {4 3 2 1 0} width {1.2 1.2 1.2 0.6 0.3} fingers {4 2 1 1 1} {
    device XCP$bit sg13_lv_nmos $width 0.26 $fingers ZP$bit ZP$bit DP
    device XCN$bit sg13_lv_nmos $width 0.26 $fingers ZN$bit ZN$bit DN
}
device XDC1 sg13_lv_nmos 1.2 0.26 1 VSS VSS VSS

# Latch pair as ABBA, input pair interleaved ABABAB, dummies at both ends.
# Each pair unit has its drain between two sources, so that the gate's riser
# runs beside a TAIL riser and not beside its own drain's, and twice as far
# from it as elsewhere, to keep the tail's swing off the preamp outputs.
device XDL0  sg13_lv_nmos 2.0 0.13 1 VSS VSS VSS
device XM3a  sg13_lv_nmos 2.0 0.13 1 XA DP XB
device XM4a  sg13_lv_nmos 2.0 0.13 1 XB DN XA
device XM4b  sg13_lv_nmos 2.0 0.13 1 XB DN XA
device XM3b  sg13_lv_nmos 2.0 0.13 1 XA DP XB
device XDL1  sg13_lv_nmos 2.0 0.13 1 VSS VSS VSS
set gate_gap 0.9
device XM1a  sg13_lv_nmos 2.0 0.13 2 TAIL DP INP
device XM2a  sg13_lv_nmos 2.0 0.13 2 TAIL DN INN
device XM1b  sg13_lv_nmos 2.0 0.13 2 TAIL DP INP
device XM2b  sg13_lv_nmos 2.0 0.13 2 TAIL DN INN
device XM1c  sg13_lv_nmos 2.0 0.13 2 TAIL DP INP
device XM2c  sg13_lv_nmos 2.0 0.13 2 TAIL DN INN
set gate_gap 0.45
device XDI1  sg13_lv_nmos 2.0 0.13 1 VSS VSS VSS
device XMT   sg13_lv_nmos 2.0 0.13 10 VSS TAIL CLK
tap ptap VSS $zone [expr {$cursor - 0.45}]

# The clock and supply straps of the three slicers rise in this gap, between
# the tail and the resets, to keep the clock track short.
set straps [expr {$cursor + 0.5}]
set cursor [expr {$cursor + 3.0}]

# PMOS on VDD: resets and SR keepers
well_open
device XMR1  sg13_lv_pmos 2.0 0.13 1 DP VDD CLK
device XMR3  sg13_lv_pmos 2.0 0.13 1 XA VDD CLK
device XMR4  sg13_lv_pmos 2.0 0.13 1 XB VDD CLK
device XMR2  sg13_lv_pmos 2.0 0.13 1 DN VDD CLK
device XMSP2 sg13_lv_pmos 0.5 0.13 1 OUTP VDD OUTN
device XMRP2 sg13_lv_pmos 0.5 0.13 1 OUTN VDD OUTP
well_close VDD

# PMOS on VNW: latch pair as ABBA, set devices and their load dummies
set cursor [expr {$cursor + 2.6}]
well_open
device XM5a  sg13_lv_pmos 2.0 0.13 1 XA VDD XB
device XM6a  sg13_lv_pmos 2.0 0.13 1 XB VDD XA
device XM6b  sg13_lv_pmos 2.0 0.13 1 XB VDD XA
device XM5b  sg13_lv_pmos 2.0 0.13 1 XA VDD XB
device XMSP1 sg13_lv_pmos 1.5 0.13 2 OUTP VDD XA
device XMRP1 sg13_lv_pmos 1.5 0.13 2 OUTN VDD XB
device XMDA  sg13_lv_pmos 1.0 0.13 1 OUTN OUTN XA
device XMDB  sg13_lv_pmos 1.0 0.13 1 OUTP OUTP XB
well_close VNW

# SR latch NMOS and the well's hold capacitor
set cursor [expr {$cursor + 1.5}]
zone_start
device XMSN1 sg13_lv_nmos 1.5 0.13 1 SA VSS XA
device XMSN2 sg13_lv_nmos 1.0 0.13 1 OUTP SA OUTN
device XMRN2 sg13_lv_nmos 1.0 0.13 1 OUTN SB OUTP
device XMRN1 sg13_lv_nmos 1.5 0.13 1 SB VSS XB
device XCW   sg13_lv_nmos 2.0 2.0  1 VSS VSS VNW
tap ptap VSS $zone [expr {$cursor - 0.45}]

# Well divider, one rppd column a segment. Every chain end and the middle
# tap sit on a top contact, so their risers run down over the bodies.
set segments {20 20 20 20 17.75 17.75 17.75 17.75 17.75 17.75 17.75 17.75}
set index 0
foreach length $segments {
    set x [expr {$cursor + $index * 1.0}]
    box [um $x] [um 0] [um $x] [um 0]
    magic::gencell sg13g2::rppd XRS$index w 0.5 l $length nx 1 snake 0 bar 0 guard 0

    # The generator's Metal2 heads are short of the minimum area.
    rect metal2 [expr {$x + 0.05}] -0.01 [expr {$x + 0.45}] 0.39
    rect metal2 [expr {$x + 0.05}] [expr {$length + 0.47}] [expr {$x + 0.45}] [expr {$length + 0.87}]
    incr index
}
set index 0
foreach length $segments {
    set x [expr {$cursor + $index * 1.0}]
    set head [expr {$length + 0.67}]
    if {$index % 2 == 0} {
        rect metal1 [expr {$x + 0.02}] 0.045 [expr {$x + 1.48}] 0.335
    } elseif {$index != 3 && $index != 11} {
        rect metal1 [expr {$x + 0.02}] [expr {$head - 0.145}] [expr {$x + 1.48}] [expr {$head + 0.145}]
    }
    incr index
}
riser [expr {$cursor + 0.25}]  20.67 VDD
riser [expr {$cursor + 3.25}]  20.67 VNW
riser [expr {$cursor + 4.25}]  18.42 VNW
riser [expr {$cursor + 11.25}] 18.42 VSS
set cursor [expr {$cursor + [llength $segments] * 1.0}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Tracks from the row upward, the integrating and latch nodes lowest so that
# their risers stay short. Paired nets run on equal spans and TAIL runs
# between DP and DN. Quiet nets flank XA and XB, and INP and INN, alike and
# keep the clock track off them, because the clock's edge coupled onto one
# latch node alone set a systematic offset of several LSB.
set tracks {VSS XA DP TAIL DN XB VDD INP INN VNW CLK SA SB OUTP OUTN POS
            TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
            ZP4 ZN4 ZP3 ZN3 ZP2 ZN2 ZP1 ZN1 ZP0 ZN0
            WP4 WN4 WP3 WN3 WP2 WN2 WP1 WN1 WP0 WN0}
set pairs {DP DN XA XB INP INN SA SB OUTP OUTN ZP4 ZN4 ZP3 ZN3 ZP2 ZN2 ZP1 ZN1 ZP0 ZN0
           WP4 WN4 WP3 WN3 WP2 WN2 WP1 WN1 WP0 WN0}
set channel [expr {$top + 0.8}]
set spacing 0.6
set shared {CLK VDD VSS}

foreach net $tracks {
    set low($net) 1e9
    set high($net) -1e9
}
foreach entry $risers {
    lassign $entry x y net
    if {[lsearch -exact $tracks $net] < 0} {
        error "net $net has no track"
    }
    set low($net) [expr {min($low($net), $x)}]
    set high($net) [expr {max($high($net), $x)}]
}
foreach {first second} $pairs {
    set low($first) [expr {min($low($first), $low($second))}]
    set low($second) $low($first)
    set high($first) [expr {max($high($first), $high($second))}]
    set high($second) $high($first)
}
foreach net $shared offset {0.0 0.6 1.2} {
    set strap($net) [expr {$straps + $offset}]
    set low($net) [expr {min($low($net), $strap($net))}]
    set high($net) [expr {max($high($net), $strap($net))}]
}

set index 0
foreach net $tracks {
    set level($net) [expr {$channel + $spacing * $index}]
    rect metal3 [expr {$low($net) - 0.25}] [expr {$level($net) - 0.1}] [expr {$high($net) + 0.25}] [expr {$level($net) + 0.1}]
    incr index
}
# A riser of a paired net runs on to its partner's track without a via, so
# that both nets of the pair cross the same tracks.
foreach net $tracks {
    set reach($net) $level($net)
}
foreach {first second} $pairs {
    set reach($first) [expr {max($level($first), $level($second))}]
    set reach($second) $reach($first)
}
foreach entry $risers {
    lassign $entry x y net
    set y1 $level($net)
    set y2 [expr {$y < $y1 ? $reach($net) : $y1}]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $y2) + 0.15}]
    rect via2   [expr {$x - 0.1}] [expr {$y1 - 0.1}] [expr {$x + 0.1}] [expr {$y1 + 0.1}]
}
save slicer
select top cell
lassign [box values] left bottom right crest

# ------------------------------------------------------------------------------
# Three slicers
# ------------------------------------------------------------------------------
# LO, MID and HI are stacked at one pitch, and their clock and supply tracks
# are joined by Metal2 straps in the gap left free of risers. Each other port
# is labelled at the left end of its track.
load slicer3 -silent
set pitch [expr {ceil($crest - $bottom + 1.0)}]
set names {LO MID HI}
foreach name $names row {0 1 2} {
    set y [expr {$row * $pitch + $bottom}]
    box [um $left] [um $y] [um $left] [um $y]
    getcell slicer
    identify XS$name
}

proc port_label {text x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    box [um $x] [um $y] [um $x] [um $y]
    label $text c metal3
    port make
}

foreach net $shared {
    set x $strap($net)
    set first $level($net)
    set last [expr {2 * $pitch + $level($net)}]
    rect metal2 [expr {$x - 0.1}] [expr {$first - 0.15}] [expr {$x + 0.1}] [expr {$last + 0.15}]
    foreach row {0 1 2} {
        set y [expr {$row * $pitch + $level($net)}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    port_label $net [expr {$low($net) + 0.2}] $first
}

set code 0
foreach name $names row {0 1 2} {
    set base [expr {$row * $pitch}]
    port_label INP_$name [expr {$low(INP) + 0.2}] [expr {$base + $level(INP)}]
    port_label INN_$name [expr {$low(INN) + 0.2}] [expr {$base + $level(INN)}]
    port_label OUT_$name [expr {$low(OUTP) + 0.2}] [expr {$base + $level(OUTP)}]
    foreach bit {0 1 2 3 4 5} {
        port_label TRIM$code [expr {$low(TRIM$bit) + 0.2}] [expr {$base + $level(TRIM$bit)}]
        incr code
    }
}

save slicer3
gds write slicer3.gds
quit -noprompt
