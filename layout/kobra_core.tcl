# DEVICES
# Sizes in um as in the kobra_cell schematic, npn13G2 by emitter count
set pitch 90.0
set cell_width 76.0
set cell_height 97.0

array set npn_emitters {Q0 3 Q1 3 Q2 3 D0 1 D1 1 D2 1}
array set npn_origin {
    Q0 {58 22}  Q1 {58 44}  Q2 {58 66}
    D0 {46 26}  D1 {46 36}  D2 {46 48}
}

# name, kit device, parameters, lower-left corner
# Magic's cap_cmim stops at 30 um unless wmax and lmax are raised, so Ce, Cd1 and
# Cby carry their own limits.
set passives {
    Re  rppd     {w 40 l 0.5 bar 0 guard 0}     {26 2}
    Rb  rppd     {w 1 l 15.2 bar 0 guard 0}     {53 5.5}
    Rbs rsil     {w 4 l 0.8 bar 0 guard 0}      {48.2 20.02}
    Rs1 rppd     {w 4 l 0.5 bar 0 guard 0}      {38.6 42.62}
    Rs2 rppd     {w 4 l 0.655 bar 0 guard 0}    {44 60}
    R1  rppd     {w 1 l 4.76 bar 0 guard 0}     {50 37.43}
    R2  rppd     {w 1 l 3.02 bar 0 guard 0}     {43.5 53}
    R3  rppd     {w 1 l 3.02 bar 0 guard 0}     {53.05 65.56}
    Ce  cap_cmim {w 32 l 8 wmax 32}             {0 7}
    Cb  cap_cmim {w 12.5 l 12.5}                {37.5 5}
    Cd1 cap_cmim {w 36 l 36 wmax 36 lmax 36}    {0 59.5}
    Cd2 cap_cmim {w 2.6 l 2.6}                  {49 58}
    Cby cap_cmim {w 36 l 36 wmax 36 lmax 36}    {0 19}
}

set build build/layout

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via stack centred on x y, cuts as one count or a list from the lowest via up
set via_count 0
proc stack {bottom top x y {xcuts 2} {ycuts {}} {orient default}} {
    global via_count
    if {$ycuts eq {}} {
        set ycuts $xcuts
    }
    set name via[incr via_count]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::via $name metalbot $bottom metaltop $top nxcuts $xcuts nycuts $ycuts orient $orient
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# a stack on the cell's DC path, Via1 to TopVia2 sized for 8 mA
set dc_xcuts {11 8 8 8 3 1}
set dc_ycuts {3 3 3 3 2 1}
proc dc_stack {bottom top x y {orient default}} {
    global dc_xcuts dc_ycuts
    set from [expr {[string index $bottom end] - 1}]
    set to [expr {[string index $top end] - 2}]
    stack $bottom $top $x $y [lrange $dc_xcuts $from $to] [lrange $dc_ycuts $from $to] $orient
}

# SETUP
snap internal
gds readonly true
foreach emitters {1 3} {
    gds read [file join $build npn13g2_nx$emitters.gds]
}

# GAIN CELL
load kobra_cell -silent

foreach name [array names npn_emitters] {
    lassign $npn_origin($name) x y
    box 0um 0um 0um 0um
    getcell npn13G2_nx$npn_emitters($name) child 0 0 parent ${x}um ${y}um
    select cell npn13G2_nx$npn_emitters($name)_0
    identify $name
    select clear
}

foreach {name device parameters corner} $passives {
    lassign $corner x y
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$parameters
    select clear
}

# substrate tie and ground rail
rect psc 1 0.45 75 0.75
rect psd 0.93 0.38 75.07 0.82
rect metal1 0.5 0.2 75.5 1.0
foreach x {5 20 35 50 65} {
    stack metal1 metal2 $x 0.6 1
}
rect metal2 0 0 $cell_width 2.2

# Two stacks under Re take its current up to the core's TopMetal1 rail, so the
# Metal2 rail carries it only a few um sideways.
foreach x {31 58} {
    dc_stack metal2 metal6 $x 1.1
}

# base bias rail
rect metal3 0 4.2 $cell_width 5.0

# Q0 emitter, Re and Ce
# The e0 head of Re is fed by a Metal2 sheet along its whole length, which
# steps round the Metal2 pad of Rb.
rect metal2 26.07 2.985 52.86 8.0
rect metal2 52.86 2.985 54.14 5.295
rect metal2 52.86 6.085 54.14 8.0
rect metal2 54.14 2.985 65.93 20.5
rect metal2 57.075 20.5 62.625 21.5
rect metal2 34.7 10.7 57.8 11.3
stack metal2 metal6 35 11
rect metal6 31 9.5 36.5 12.5
rect metal5 10 0.3 12 7.5
stack metal2 metal5 11 1.1

# Q0 base, Cb, Rbs and Rb
rect metal5 50.6 18.4 51.0 19.5
stack metal2 metal5 50.8 19.39 1
rect metal2 50.5 19.2 51.1 20.35
rect metal2 52.0 21.185 53.93 21.555
rect metal1 53.02 20.74 53.98 21.52
rect metal1 53.5 20.74 57.3 20.98
stack metal2 metal3 53.5 5.69 1
rect metal3 53.2 4.2 53.8 6.0

# Q0 collector and Q1 emitter
# Each collector rises from its contact bar and each emitter from its strap,
# on TopMetal2 to the Le pins. The collector steps 2.5 um up on a Metal2 plate
# before it rises further, and the emitter 2.5 um down on a Metal5 plate, so
# that the stacks add little to the collector-emitter capacitance of the
# device.
dc_stack metal1 metal2 59.85 23.65 inverse
rect metal2 57.75 23.2 61.95 26.9
dc_stack metal2 metal7 59.85 26.1
rect metal7 58.85 25.1 71.1 27.1
dc_stack metal2 metal5 59.85 43.9925
rect metal5 57.75 41.0 61.95 44.5
dc_stack metal5 metal7 59.85 41.7
rect metal7 58.85 34.9 60.85 42.7
rect metal7 58.85 34.9 71.1 37.1

# Q1 collector and Q2 emitter
dc_stack metal1 metal2 59.85 45.65 inverse
rect metal2 57.75 45.2 61.95 48.9
dc_stack metal2 metal7 59.85 48.1
rect metal7 58.85 47.1 71.1 49.1
dc_stack metal2 metal5 59.85 65.9925
rect metal5 57.75 63.0 61.95 66.5
dc_stack metal5 metal7 59.85 63.7
rect metal7 58.85 56.9 60.85 64.7
rect metal7 58.85 56.9 71.1 59.1

# Q2 collector and R3
dc_stack metal1 metal2 59.85 67.65 inverse
rect metal2 57.75 67.2 61.95 70.9
dc_stack metal2 metal7 59.85 70.1
rect metal7 58.85 69.1 61.1 73
rect metal2 53.12 69.065 60.1 69.435

# D0 to ground, D0 to D1
rect metal1 43.6 24.74 45.1 29.25
stack metal1 metal2 43.9 29.0
rect metal2 43.6 28.7 44.2 36.5
rect metal2 43.6 35.3 45.5 36.7
stack metal2 metal4 46 26
stack metal2 metal4 46 1.1
rect metal4 45.7 0.8 46.3 26

# D1 and R1
rect metal1 46.9 34.7 47.7 37.8
rect metal1 46.9 36.9 50.98 37.8

# Q1 base, Cby top plate, D2, R1 and Rs1
# LVS checks the plate order: the top plate of Cby is b1 and its bottom plate a2,
# as in the schematic.
rect metal1 52.9 42.74 57.3 42.98
stack metal1 metal2 53.2 42.86 1
rect metal2 37.9 42.71 53.5 43.01
stack metal2 metal6 38.1 42.86 1
rect metal6 36 41.91 39.05 43.81
rect metal2 45.85 42.71 46.15 47.5

# D2 and Cby bottom plate
rect metal1 44.3 44.74 45.1 53.3
stack metal1 metal5 41.5 47 1
rect metal5 37 46.7 41.5 47.3
rect metal1 41.2 46.7 44.5 47.3

# Rs1 and Cd1 top plate
rect metal2 40.3 43.8 40.9 57.8
stack metal2 metal6 40.6 57.5
rect metal6 35 58 42.53 61.5

# Q2 base, R2, R3 and Rs2
rect metal2 42.9 56.51 44.43 56.88
rect metal2 42.9 56.51 43.5 65.16
rect metal2 42.9 61.145 44.5 61.515
rect metal2 42.9 64.56 53.5 65.16
stack metal1 metal2 53.2 64.86 1
rect metal1 52.9 64.74 57.3 64.98
rect metal2 53.12 64.56 53.98 65.6

# Rs2 and Cd2
rect metal2 47.2 56.2 47.8 60.375
stack metal2 metal6 47.5 56.5
rect metal6 45.57 56 52 58.8

# base return pins
rect metal5 50 61 52 79.5
stack metal5 metal7 51 79 1
rect metal5 36 79 41 81
stack metal5 metal7 40.5 80 1

# input pin on the Cb top plate
stack metal6 metal7 44.35 11.85

# CORE
load kobra_core -silent
set right [expr {3 * $pitch + $cell_width}]
for {set k 1} {$k <= 4} {incr k} {
    set x0 [expr {($k - 1) * $pitch}]
    box ${x0}um 0um ${x0}um 0um
    getcell kobra_cell child 0 0 parent ${x0}um 0um
    select cell kobra_cell_0
    identify cell$k
    select clear
}
# The four cells return about 28 mA to gnd, so the rail is TopMetal1.
rect metal6 0 0 $right 2.6
rect metal3 0 4.2 $right 5.0

# PINS
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

pin gnd metal6 0 0 2 2.6
pin vb0 metal3 0 4.2 2 5.0
foreach {net x y} {c0 70 28 e1 70 36 c1 70 50 e2 70 58 r1 40.5 80 r2 51 79} {
    for {set k 1} {$k <= 4} {incr k} {
        set x0 [expr {($k - 1) * $pitch + $x}]
        pin ${net}_$k metal7 [expr {$x0 - 1.1}] [expr {$y - 1.1}] [expr {$x0 + 1.1}] [expr {$y + 1.1}]
    }
}
for {set k 1} {$k <= 4} {incr k} {
    set x0 [expr {($k - 1) * $pitch}]
    pin i$k metal7 [expr {$x0 + 42.42}] 0 [expr {$x0 + 46.28}] 13.78
    pin o$k metal7 [expr {$x0 + 58.9}] 72.9 [expr {$x0 + 61.1}] $cell_height
}

# OUTPUT
gds write [file join $build kobra_core.gds]
quit -noprompt
