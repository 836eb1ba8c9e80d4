# dowel library datasheet

## 1 Design

`dowel` is a Tcl package of layout generators for the SKY130 process (sky130A) that runs inside Magic. Each drawing procedure takes named options, checks every one against the kit's rules before anything is drawn, and draws one new Magic cell. Unit devices come from the kit's own Magic device generators, and everything above a single device (fingers, arrays, dummies, rings, straps and routing) is drawn by the package. Spacing and width values are read from the kit's `sky130::ruleset` where it holds them.

The package draws the primitives of the project's blocks: an inverter cell, tap rings, res_xhigh_po strings and interleaved resistor arrays, single MiM capacitors and cap_mim_m3_1 arrays placed by a common-centroid map, and metal routes and via stacks. The inverter OTA and the six polyphase sections are built from nothing else (inverter OTA and active RC polyphase filter datasheets).

Every example below is taken from the script tests/cases/user_flow/draw.tcl or from its check, tests/cases/user_flow/check.tcl. `make test` runs both, DRC-checks every cell that the first writes (zero errors) and compares the extracted inverter with the sizes it asked for, and it fails when an example of this datasheet no longer stands in one of the two scripts.

## 2 Loading

The package is loaded in a Magic session started with the kit's sky130A magicrc. The resistor units of `build/units.tcl` are sourced as well, because `dowel::resistor_string` and `dowel::resistor_array` report their resistance from them. `make build/units.tcl` solves them from the kit's models with ngspice.

```tcl
lappend ::auto_path [file join $dowel_root generators]
package require dowel
source [file join $dowel_root build units.tcl]
```

A script is run in batch as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl`. It ends in `exit`, and its standard input is /dev/null, because after a Tcl error Magic goes on to read commands from its standard input. Outside Magic, or in Magic without the sky130A magicrc, every drawing procedure stops with a message that names it (`dowel::inverter: kit sky130 is not loaded, run inside Magic with the sky130A magicrc`). `dowel::centroid_map` needs no kit and also runs in a plain tclsh.

Magic exits with status 0 after a Tcl error in a script, and a GDS file from an earlier run may still lie in place. A flow must therefore turn an error into a non-zero exit and check that each GDS file it expects was written. The user's script does the first as follows.

```tcl
if {[catch {draw_cells $dowel_root $out} message]} {
    puts stderr "draw.tcl: $message"
    exit 1
}
exit 0
```

## 3 Conventions

Every length is in um. The table below gives the grids.

| Values | Grid (um) | Reason |
|---|---|---|
| Coordinates, boxes, points, ring widths and gaps | 0.005 | the manufacturing grid |
| Device sizes (`-wn`, `-wp`, `-l`, `-w`, `-unit_length`, `-unit_w`, `-unit_l`), route widths | 0.01 | the kit generator centres each device on its origin, and half of an odd 5 nm count falls off the grid |

Options are given as `-name value` pairs. An unknown option, an option without a value or given twice, a missing required option and a value out of range, off its grid or not a number each stop the procedure with a message that names the procedure, the option and what is allowed, with the range, unit and grid where they apply. A refused call leaves no cell behind, and neither does a call that fails while drawing. A cell name that already exists is refused, so a cell is never overwritten.

Each drawing procedure creates its cell and returns to the edit cell that was open before. It does not place the cell. The inverter, the resistor cells and the MiM array have the lower left corner of their bounding box at the origin, and the MiM capacitor has its bottom plate's lower left corner there. The tap ring is drawn at the coordinates of the box it surrounds, so it is placed at 0 0 in the cell that holds that box. `dowel::route` and `dowel::via` paint into the edit cell.

The procedures return a Tcl dict. The inverter, the resistor cells and the MiM array return `width` and `height` (um) and `pins`, a dict of net name to the rectangle `{x0 y0 x1 y1}` of its pin in cell coordinates, or to `{layer {x0 y0 x1 y1}}` where pins lie on several layers. The pins are labels on metal and ports of the cell, numbered in port order, which each section gives. The tap ring and the MiM capacitor return their own keys. Helper cells named after the new cell (`CELL__unit`, `CELL__frame`, `CELL__u0` and so on) exist only while a procedure runs, so those names must not be used for other cells.

## 4 Checking a user's cell

A user's cell is checked on its written GDS in a second Magic process, as check.tcl does. Magic's full DRC in the drawing process itself is not to be trusted after `dowel::mim_array`: it reports mimcc width errors (via3.1) where a via4 of the array lands on a unit's top-plate contact, which the same cell read back from its GDS does not show. Magic 8.3.629 also crashed (exit 139) in such a DRC once a primitive had deleted a helper cell with checks still pending on it, which the package now avoids by running the pending checks before it deletes a helper cell (tests/mim_array.test runs that DRC in a Magic of its own). The project's own cells are also checked with the kit's KLayout deck by `signoff`.

```tcl
foreach path [lsort [glob -directory $out *.gds]] {
    set cell [file rootname [file tail $path]]
    gds read $path
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "drc $cell [drc listall count total]"
    foreach {why boxes} [drc listall why] {
        puts "drc $cell [llength $boxes] x $why"
    }
}
```

Write the GDS of each cell once in a session. Magic 8.3 leaves the URPM layer (79/20) of the res_xhigh_po units out of a cell that one session writes to GDS a second time, for example a resistor cell written alone and then again inside a larger cell.

An inverter's devices are checked against the sizes asked for by a flat extraction of the written cell.

```tcl
load user_inv_ringed
flatten user_inv_flat
load user_inv_flat
cellname filepath user_inv_flat $out
extract all
ext2spice lvs
ext2spice -o [file join $out user_inv_flat.spice]
```

## 5 Inverter

`dowel::inverter` draws a CMOS inverter as one row of nfet_01v8 fingers under one row of pfet_01v8 fingers with a common poly gate. Diffusion contacts alternate source, drain and source from the left, so neighbouring fingers share their contacts. Sources run to the vss rail (bottom) and the vdd rail (top), and the drains meet on a metal1 plate between the rows. A p+ tap under the vss rail and an n+ tap under the vdd rail hold the body, and the n-well covers the pfet row up to the top edge. The options are listed below.

| Option | Range | Default |
|---|---|---|
| `-cell` | a name of letters, digits and _ that starts with a letter | required |
| `-wn`, `-wp` | finger width, 0.42 to 100 um | required |
| `-l` | gate length, 0.15 to 100 um | required |
| `-fingers` | fingers of each device, 1 to 64 | 1 |
| `-nrow`, `-prow` | height of the n and p diffusion rows, from `-wn` or `-wp` to 100 um | `-wn`, `-wp` |
| `-kit` | sky130 | sky130 |

The layout follows the kit's rules as `sky130::ruleset` gives them. The finger pitch is `-l` plus twice the gate to contact spacing (0.145 um), the gap between the rows holds the gate contact with its licon, li and metal1 spacing, the taps keep the diffusion spacing (0.28 um) from the devices, and the n-well keeps 0.34 um from the n-diffusion and encloses the p row and the n+ tap by 0.18 um. `-nrow` and `-prow` let inverters of different widths share their rails. Cells drawn with the same `-nrow` and `-prow` have their rails, taps and gate contacts at the same heights, so they abut in a row (the OTA draws its small inverters so). A finger narrower than its row sits against the gap between the rows.

Each finger extracts as one device of width `-wn` or `-wp`, so a schematic gives the inverter as one nfet and one pfet with m equal to the finger count, and netgen merges the parallel fingers. The option `-multiplier` of earlier versions drew the same row as `-fingers` and was dropped. A call that still gives it is refused with a message that names `-fingers`.

The pins are listed below in port order.

| Pin | Layer | Net |
|---|---|---|
| in | metal1 pad over the gate contact, at the left end | common gate |
| out | metal1 plate between the rows | drains |
| vdd | metal1 rail along the top | pfet sources, n+ tap |
| vss | metal1 rail along the bottom | nfet sources, p+ tap |

Beside `width`, `height` and `pins` the procedure returns `pitch` (finger pitch), `gap` (between the diffusion rows), `contacts` and `gates` (x of each contact and gate column) and `well` (the n-well rectangle).

```tcl
set inv [dowel::inverter -cell user_inv -wn 1.20 -wp 3.00 -l 0.25 -fingers 3]
```

## 6 Tap ring

`dowel::tap_ring` draws a closed ring of tap around a box: p+ tap on the substrate (kind p) or n+ tap in an n-well ring (kind n). Each side is tap diffusion under a full-width metal1 strip, with a row of licon and mcon along its centre line and li closing the ring along the contact rows. The ring is drawn at the box's own coordinates, so its cell is placed at 0 0 in the cell that holds the box. The options are listed below.

| Option | Range | Default |
|---|---|---|
| `-cell` | a name of letters, digits and _ that starts with a letter | required |
| `-box` | `{x0 y0 x1 y1}` that the ring surrounds, x0 < x1 and y0 < y1 | required |
| `-kind` | p, n | required |
| `-around` | devices, substrate, nwell (below) | devices |
| `-width` | from the least ring width (0.29 um for p, 0.48 um for n) to 10000 um | the least ring width |
| `-gap` | from the least gap of the kind and `-around` (below) to 10000 um, box to ring | the least gap |
| `-label` | a net name of letters, digits and _ that starts with a letter | none |
| `-kit` | sky130 | sky130 |

`-around` tells the procedure what reaches the box's edge, and the least gap follows from the kit's rules for that and the ring's kind. `devices` allows diffusion, tap, poly, li, metal1 and n-well at the edge, `substrate` the same with no n-well in the box, and `nwell` a box that is the outline of one n-well holding everything inside it. An n ring around `nwell` draws its own well across the gap, so the two wells are one. The least gaps are listed below, and a smaller `-gap` is refused.

| Kind | `-around` | Least gap (um) | Rule that sets it |
|---|---|---|---|
| p | devices, substrate, nwell | 0.28 | met1.3b, metal1 wider than 3 um at the box edge to the ring's metal1 |
| n | devices | 1.45 | nwell.2a (1.27) from an n-well in the box to the ring's well, which reaches 0.18 past its tap |
| n | substrate | 0.52 | diff/tap.9 (0.34) from n+ diffusion in the box to the ring's well |
| n | nwell | 0.28 | met1.3b |

Without wide metal1 at the edge a p ring would need 0.27 um (diff/tap.3). tests/tap_ring.test draws each case at its least gap around content that puts the deciding layer on the box edge, and at one grid step less through the plan alone, and Magic's full DRC on the written GDS gives zero errors and then 2 or 3 errors. The box width and height plus twice the gap must also leave an opening of at least 0.55 um for p and 1.63 um for n, so every side holds its contact row.

`-label` puts a label with the net's name on the south side's metal1 and makes it port 1 of the ring cell, so the ring's net has a name in extraction. The label does not connect the ring. LVS passes a p ring that reaches vss only through the substrate, which shunts little of the substrate noise that the ring is there for, so the ring must be wired to its net in metal, as the example does with a metal1 strap from the inverter's vss rail.

The procedure returns `inner` (the box grown by the gap), `outer` (the ring's outer edge), `width` and `gap` (as drawn, defaults included) and `pins` (the label's net and rectangle, or an empty dict).

```tcl
set box [list 0 0 [dict get $inv width] [dict get $inv height]]
set ring [dowel::tap_ring -cell user_inv_ring -kind p -box $box -label vss]
```

```tcl
lassign [dict get $inv pins vss] x0 y0 x1 y1
lassign [dict get $ring inner] - ring_y0
set x [expr {($x0 + $x1) / 2.0}]
dowel::route -layer m1 -width 0.30 -points [list $x $y0 $x [expr {$ring_y0 - 0.10}]]
```

## 7 Resistor string

`dowel::resistor_string` draws res_xhigh_po units of one width and length in one row, joined head to head by metal1 jumpers at the top and the bottom in turn, with dummy units at both ends. A p+ tap ring on vss surrounds the row 0.48 um from the units (poly.9), and a metal1 strip over the heads of each dummy ties both its ends to the ring. Each unit is drawn by the kit's generator of that width. The options are listed below.

| Option | Range | Default |
|---|---|---|
| `-cell` | a name of letters, digits and _ that starts with a letter | required |
| `-width` | one of 0.35, 0.69, 1.41, 2.85 and 5.73 um | required |
| `-unit_length` | 0.51 to 100 um | required |
| `-units` | units in series, 1 to 64 | required |
| `-dummies` | dummy units at each end, 1 to 64 | 1 |
| `-kit` | sky130 | sky130 |

The units stand at the column pitch of the kit's own resistor array, and the shortest unit is one grid step above the kit's least length of 0.50 um, because the kit's own unit at 0.50 um fails poly.1a in Magic's rules. `-dummies` is a count of units in both resistor primitives. The MiM array names its dummy net with `-dummy`.

The pins are listed below in port order.

| Pin | Layer | Net |
|---|---|---|
| a | metal1 head at the bottom of the first unit | one end |
| b | metal1 head of the last unit (at the top for an odd count) | other end |
| vss | metal1 of the ring's south side | ring and dummies |

Beside `width`, `height` and `pins` the procedure returns `units`, `dummy_units` and `ohms`, the nominal resistance from a to b at tt and 27 C. It is the unit count times per_um x unit_length + end, from the fit `dowel::res_fit` that build/units.tcl holds for each width. `make build/units.tcl` fits it to the kit's model with ngspice (benches/res_fit.sp) at 0.51 and 100 um with a 10 mV drive and checks it at 1 um, where it must agree within 1e-4. The figures of that run are listed below. The negative end value of the narrow widths is the model's shortening of the body.

| Width (um) | per_um (ohm/um) | end (ohm) | Fit at 1 um against the model |
|---|---|---|---|
| 0.35 | 7375.94 | -212.97 | 0.0 ppm |
| 0.69 | 3154.57 | -2.79 | -3.3 ppm |
| 1.41 | 1477.11 | 48.59 | -3.6 ppm |
| 2.85 | 715.82 | 47.07 | -6.0 ppm |
| 5.73 | 352.485 | 32.21 | -9.1 ppm |

tests/resistor.test holds a string of four 1.41 by 3.35 um units to four times the unit that the filter's solve bisects separately (4 x 4996.91 ohm), and a string of 0.35 um units to a separate ngspice run of one unit, each within 0.1 %. The metal1 jumpers are not counted. Without `dowel::res_fit`, or without a usable entry for the width, the procedure stops before drawing with a message that says to source build/units.tcl.

```tcl
set string [dowel::resistor_string -cell user_string -width 0.69 -unit_length 2.00 \
    -units 6 -dummies 2]
puts [format "user_string: %.1f ohm" [dict get $string ohms]]
```

## 8 Resistor array

`dowel::resistor_array` draws several strings of one unit size interleaved, so that strings that must match share a centroid. Each string runs in whole columns, `-rows` units deep, and the column order cycles through the strings on the left half and mirrors on the right, so every string has its centroid on the array's middle. Dummy columns stand at both ends. A string runs up its first column, across a top track to its second, down and across a bottom track to its third, and so on, so both of its ends are at the bottom. Metal2 tracks below the units join the ends of each net, and an end on vss runs down into the p+ tap ring. The options are listed below.

| Option | Range | Default |
|---|---|---|
| `-cell` | a name of letters, digits and _ that starts with a letter | required |
| `-width`, `-unit_length` | as for the string | required |
| `-strings` | `{{name units from to} ...}`, up to 64 strings, units even from 2 to 64, from and to different nets | required |
| `-rows` | 1 to 64, dividing every string into an even number of columns | required |
| `-dummies` | dummy columns at each end, 1 to 64 | 1 |
| `-ports` | every net of the strings and vss, once each | the nets in order of use, then vss |
| `-kit` | sky130 | sky130 |

Each net but vss has its pin on its metal2 track, and vss on the metal1 of the ring's south side, as ports in the order of `-ports`. Beside `width`, `height` and `pins` the procedure returns `columns` (the string of each column, empty for a dummy), `rows`, `units`, `dummy_units`, `tracks_below`, `tracks_above` and `ohms`, a dict of each string's nominal resistance as for the string.

```tcl
set array [dowel::resistor_array -cell user_pair -width 2.85 -unit_length 4.00 \
    -strings {{ra 4 p m} {rb 4 m vss}} -rows 2]
dict for {name ohms} [dict get $array ohms] {
    puts [format "user_pair: %s %.1f ohm" $name $ohms]
}
```

## 9 MiM capacitor

`dowel::mim_cap` draws one cap_mim_m3_1 capacitor with the kit's generator and moves it so that its metal3 bottom plate starts at the origin. The kit brings the bottom plate up to a metal4 strip on the east side through a via3 column, and the top plate is the metal4 over the mimcc contact. The cell carries no labels, so the nets are named by the cell that places it. The options are listed below.

| Option | Range | Default |
|---|---|---|
| `-cell` | a name of letters, digits and _ that starts with a letter | required |
| `-w`, `-l` | 2.00 to 30.0 um | required |
| `-kit` | sky130 | sky130 |

The procedure returns `width`, `height` and the rectangles `bottom` (metal3 plate), `capm` (capacitor layer), `top` (mimcc contact under the metal4 top plate) and `strip` (via3 column of the bottom plate), all in cell coordinates. The capacitance at typical is about 2.000 fF/um2 x w x l + 0.300 fF/um x (w + l) + 0.045 fF, the fit that `make build/units.tcl` solves from the kit's model (section passives datasheet, Section 2).

```tcl
dowel::mim_cap -cell user_cap -w 4.00 -l 4.00
```

## 10 Centroid map

`dowel::centroid_map` computes a common-centroid placement map for `dowel::mim_array`. Every cell of the grid pairs with the cell opposite it through the centre, and each capacitor takes its units in such pairs, so every capacitor's centroid lies at the grid's centre. The first half of the grid is walked row by row, turning at each row's end, and dealt to the capacitors in proportion to their counts. Dummy pairs come first in the walk, which puts them on the outer rows, and an odd grid leaves its centre cell to a dummy. The options are listed below.

| Option | Range | Default |
|---|---|---|
| `-counts` | `{name count ...}`, counts even, 2 to 4096 | required |
| `-rows`, `-columns` | 1 to 64 | the grid with the fewest cells that holds every unit, then the squarest |
| `-dummy` | the name of dummy cells | dummy |
| `-pair` | `{name name}`, two names apart from `-counts` and the dummy, one unit each | none |

A pair holds two single units, such as a DAC's bit 0 and its terminating unit, which are judged as one capacitor. The grid's centre must then be a cell corner (even rows and columns), and the pair takes the two centre cells on one diagonal, the first name south-west of the centre. The rest of the grid is dealt as before, so the map is point-symmetric but for the pair, whose combined centroid is the centre.

The procedure returns the map as a list of rows, row 0 first, each a list of names. Note that `dowel::mim_array` with row plates needs each line of cells towards its bottom side to hold units of one bottom net or dummies only, so a map for it either has no dummy cell or has whole rows of them, and its `-dummy` must be the array's dummy net.

```tcl
set map [dowel::centroid_map -counts {ca 6 cb 2} -rows 2 -columns 4]
```

## 11 MiM array

`dowel::mim_array` draws cap_mim_m3_1 units on a grid, each unit given to a named capacitor by a placement map such as `dowel::centroid_map` makes. The units of each line that runs towards the bottom side share one metal3 bottom plate, which leaves through a via3 column and a metal4 bar to a metal3 riser of its net on that side. Each top net of a line has a metal5 track over it with a via4 onto every top plate of that net, and the track runs to a metal3 riser on the opposite side. A narrow capm strip on metal3 runs around the array at unit spacing, so every unit sees the same edge, and is tied to the dummy net at its corners. Cells of the map that hold the dummy net are drawn as dummy units with both plates on that net. The options are listed below.

| Option | Range | Default |
|---|---|---|
| `-cell` | a name of letters, digits and _ that starts with a letter | required |
| `-map` | rows from south to north, each a list of names from west to east, up to 64 by 64 (rules below) | required |
| `-nets` | `{capacitor top bottom ...}`, no net both a top and a bottom, none the dummy net | required |
| `-unit_w`, `-unit_l` | 2.00 to 30.0 um, one value or `{capacitor value ...}` for every capacitor | required |
| `-dummy` | the dummy net, which the map also uses for dummy cells | required |
| `-bottom` | west, east, south, north, the side where the bottom plates leave | required |
| `-plates` | row (one metal3 plate a line) or unit (one plate a unit) | row |
| `-pair` | `{capacitor capacitor}`, two capacitors of `-nets` that may face each other | none |
| `-ports` | every net once | top nets, bottom nets, then the dummy net |
| `-kit` | sky130 | sky130 |

The map must follow the rules below, and a map that breaks one is refused with a message that names the rule.

- Every row has the same length, and every name is a capacitor of `-nets` or the dummy net.
- The map is point-symmetric: the cell at row r and column c holds the same name as the cell at row R - 1 - r and column C - 1 - c, so every capacitor's centroid is the array's centre. The two capacitors of `-pair` may hold opposite cells.
- With row plates, every line of cells towards `-bottom` (a row for west and east, a column for south and north) holds units of one bottom net, or dummies only, because its bottom plates are one metal3 plate. A row may therefore not mix units and dummies. The dummy strip around the array is drawn by the procedure and needs no dummy cells in the map.
- With unit plates, a line may hold any bottom nets but only one top net, and its dummies stand at its ends or fill it.
- Every capacitor has at least one unit.

With unit plates every unit keeps its own metal3 plate, spaced like the lines, so the units of a DAC can each reach their bit. Each plate drops through a via2 beside its capm onto a metal2 track of its bottom net, one 0.14 um track a net at a 0.4 um pitch under the line, and the tracks leave under the strip to the risers. A 2 um unit has a 2.4 um plate, so a line of such units holds six bottom nets, and a refusal gives the plate size that more nets need. The via4 of each top plate lands just past the edge of the contact that faces the next line, because a via4 over a short unit's contact leaves no room for its via3 cuts. End dummies join the strip in metal3, and their top plates are tied to their bottom plates in metal4.

The rows are spaced so that each capm keeps 1.34 um from the metal3 plate of the next line, and the strip's bars stop short of the corners, because KLayout's capm.2b holds the grown plates of two bars apart across the inner corner. The metal5 tracks are 1.6 um wide at a 3.2 um pitch, so a unit must be long enough for the tracks of its line, and a refusal gives the least drawn length. With row plates the via4 sits on the top contact, whose via3 squares Magic cuts on a 0.4 um grid, so some piece of the contact beside or past the via4 must be 0.72 um across. A unit that leaves none, such as 2 by 2 um under one track, is refused with the least size along the line (3.02 um for one track), because its GDS would lose the top plate's cuts with no more than a warning of `gds write`. The array is planned with its bottom plates to the west and turned into place, and a quarter turn swaps the drawn w and l, so every unit still extracts with the asked `-unit_w` and `-unit_l`. The option `-dummies` of earlier versions named the dummy net and is refused with a message that names `-dummy`, because `-dummies` counts units in the resistor primitives.

Each top and bottom net has its pin on its metal3 riser, and the dummy net on the metal4 of a corner tie, as ports in the order of `-ports`. Beside `width`, `height` and `pins` (each `{layer {x0 y0 x1 y1}}`) the procedure returns `pitch` (`{x y}` of the unit grid), `outer` (the dummy strip's outer edge) and `units`, a list of `{name x y}` with the centre of every unit, for centroid checks.

```tcl
set map [dowel::centroid_map -counts {ca 6 cb 2} -rows 2 -columns 4]
dowel::mim_array -cell user_caps -map $map -nets {ca ta bot cb tb bot} \
    -unit_w 8.00 -unit_l 6.00 -dummy vss -bottom south
```

## 12 Routes and vias

`dowel::route` paints a wire of constant width on metal1 to metal4 along a list of points into the edit cell. A step that is neither horizontal nor vertical turns once, horizontally first for `-bend hv` and vertically first for `-bend vh`. Each segment reaches half the width past its end points, so segments join at their corners. The options are listed below.

| Option | Range | Default |
|---|---|---|
| `-layer` | m1, m2, m3, m4 | required |
| `-width` | from the layer's least width (0.14 um on metal1 and metal2, 0.30 um on metal3 and metal4) to 10000 um | required |
| `-points` | `{x0 y0 x1 y1 ...}`, two points or more | required |
| `-bend` | hv, vh | hv |
| `-kit` | sky130 | sky130 |

`dowel::via` paints a via stack from `-from` to `-to` (m1 to m4, either order) centred on `-at {x y}`, with a square pad on each metal that holds its vias and meets the metal's least area. Both procedures return the painted shapes as a list of `{layer x0 y0 x1 y1}`.

```tcl
dowel::route -layer m1 -width 0.30 -points [list $x $y0 $x [expr {$ring_y0 - 0.10}]]
```

```tcl
dowel::via -from m1 -to m2 -at [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
```

## 13 Placement and labels

`dowel::place CELL X Y ?ORIENTATION?` places an instance of CELL in the edit cell with the cell's origin at X Y (um). ORIENTATION is one of Magic's `getcell` orientations (h, v, 90, 180, 270 and so on) and is left out for none. `dowel::put_label TEXT LAYER RECT ?PORT?` puts the label TEXT on LAYER over RECT and, with PORT, makes it a port of that index. These two are what the project's blocks use to assemble their cells.

```tcl
cellname create user_inv_ringed
load user_inv_ringed
dowel::place user_inv 0 0
dowel::place user_inv_ring 0 0
```

```tcl
set index 0
dict for {name rect} [dict get $inv pins] {
    dowel::put_label $name m1 $rect [incr index]
}
gds write [file join $out user_inv_ringed.gds]
```

## 14 Tests

The library's own tests run under Magic (tests/*.test) and in a plain tclsh (tests/pure/). The options of the drawing procedures have cases just past their limits, at the limits, and with missing and garbled values, and each refusal is checked to leave no cell behind. `dowel::place` and `dowel::put_label` pass their arguments to Magic unchecked. The user's flow of Section 1 runs in `make test` after the tests.

## 15 CI run time

The clean-clone runs of `.ci/run` below used an empty HOME and CI=true on this machine, one after another on the same day. The first is the commit before the library changes.

| Commit | Cores | Tests | Wall time | Processor time |
|---|---|---|---|---|
| 7017606 | 8 | 1026 passed, 0 failed | 15.3 min | 65.5 min |
| b082634 | 8 | failed, `ota_thd` timed out at 5 of 13 corners | 22.0 min | 105.0 min |
| 107813f | 8 | 1154 passed, 0 failed | 18.0 min | 80.6 min |
| 107813f | 2 (`taskset -c 0,1`) | 1154 passed, 0 failed | 46.0 min | 84.4 min |
| c54e7b1 | 8 | failed, `ota_thd` timed out at 5 of 13 corners | 24.1 min | 102.8 min |

The library's changes touch no bench, and every layout is the same as before, yet the OTA's `ota_thd` took 76 to 87 s a corner in the run of b082634 and 44 to 56 s in the 8-core run of 107813f, against 32 to 43 s in the run of 7017606 and its time-out of 1.5 minutes. The machine's speed varied between these runs, and the same benches took more processor time throughout. Alone on the idle machine after the last run, the typical `ota_thd` deck of 7017606 took 51 s and that of c54e7b1, the same files, 64 s, against 29 s for the same deck earlier that day. In the run of c54e7b1 `cascade` took up to 58 s against its limit of 1 minute. `ota_thd` now sets `minutes` to 3 and `cascade` to 2, twice the slow figures. The unit tests under Magic took 70 s against 40 s before, for the DRC proofs of the tap ring and the resistance cases, and the user's flow takes about 15 s.

