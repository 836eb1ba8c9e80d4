# ============================================================
#  route.test   wire and via stack checks and shapes
# ============================================================
package require tcltest
namespace import ::tcltest::*
package require dowel

set range(m1)     {width from 0.14 to 10000.0 um on a 0.01 um grid}
set range(m3)     {width from 0.30 to 10000.0 um on a 0.01 um grid}
set range(layer)  {layer one of: m1, m2, m3, m4}
set range(points) {points {x0 y0 x1 y1 ...} in um on the 0.005 um grid, two points or more}
set range(bend)   {bend one of: hv, vh}
set range(at)     {at {x y} in um on the 0.005 um grid}

# Failed calls must leave the scratch cell empty
proc route_refused {command} {
    set previous [cellname list window]
    cellname create t_route_scratch
    load t_route_scratch
    box values 0 0 0 0
    set result [refused $command]
    load $previous
    set layers [cell_paint t_route_scratch]
    if {[llength $layers]} {
        append result "|painted $layers"
    }
    cellname delete t_route_scratch
    return $result
}

# ------------------------------------------------------------
#  Wire limits
# ------------------------------------------------------------
test route-m1-width {m1 0.13 wide fails} \
    {route_refused {dowel::route -layer m1 -width 0.13 -points {0 0 1 0}}} \
    "dowel::route: -width 0.13 is out of range, allowed $range(m1)|no new cell"
test route-m1-width-pass {m1 0.14 wide passes} \
    {dict get [dowel::route_check {-layer m1 -width 0.14 -points {0 0 1 0}}] width} 0.14
test route-m3-width {m3 0.29 wide fails} \
    {route_refused {dowel::route -layer m3 -width 0.29 -points {0 0 1 0}}} \
    "dowel::route: -width 0.29 is out of range, allowed $range(m3)|no new cell"
test route-m3-width-pass {m3 0.30 wide passes} \
    {dict get [dowel::route_check {-layer m3 -width 0.30 -points {0 0 1 0}}] width} 0.3
test route-width-grid {odd 5 nm width} \
    {route_refused {dowel::route -layer m1 -width 0.145 -points {0 0 1 0}}} \
    "dowel::route: -width 0.145 is off the grid, allowed $range(m1)|no new cell"

test route-layer {no m5} \
    {route_refused {dowel::route -layer m5 -width 1 -points {0 0 1 0}}} \
    "dowel::route: -layer m5 is not known, allowed $range(layer)|no new cell"
test route-points-one {a single point} \
    {route_refused {dowel::route -layer m1 -width 0.2 -points {0 0}}} \
    "dowel::route: -points {0 0} is not a list of two points or more, allowed $range(points)|no new cell"
test route-points-odd {an odd coordinate count} \
    {route_refused {dowel::route -layer m1 -width 0.2 -points {0 0 1}}} \
    "dowel::route: -points {0 0 1} is not a list of two points or more, allowed $range(points)|no new cell"
test route-points-grid {point off the grid} \
    {route_refused {dowel::route -layer m1 -width 0.2 -points {0 0 1.0001 0}}} \
    "dowel::route: -points {0 0 1.0001 0} is off the grid, allowed $range(points)|no new cell"
test route-points-garbled {a word among the points} \
    {route_refused {dowel::route -layer m1 -width 0.2 -points {0 0 x 0}}} \
    "dowel::route: -points {0 0 x 0} holds x, not a number, allowed $range(points)|no new cell"
test route-width-garbled {width garbled} \
    {route_refused {dowel::route -layer m1 -width thin -points {0 0 1 0}}} \
    "dowel::route: -width thin is not a number, allowed $range(m1)|no new cell"
test route-missing {missing -points} \
    {route_refused {dowel::route -layer m1 -width 0.2}} \
    "dowel::route: missing -points, allowed $range(points)|no new cell"
test route-bend {unknown bend} \
    {route_refused {dowel::route -layer m1 -width 0.2 -points {0 0 1 1} -bend diagonal}} \
    "dowel::route: -bend diagonal is not known, allowed $range(bend)|no new cell"
test route-unknown {unknown option} \
    {route_refused {dowel::route -layer m1 -width 0.2 -points {0 0 1 0} -net a}} \
    {dowel::route: unknown option -net, allowed: -layer -width -points -bend -kit|no new cell}
test route-kit {kit nokit} \
    {route_refused {dowel::route -layer m1 -width 0.2 -points {0 0 1 0} -kit nokit}} \
    {dowel::route: -kit nokit is not known, allowed kit one of: sky130|no new cell}

# ------------------------------------------------------------
#  Wire shapes
# ------------------------------------------------------------
test route-corners-1 {horizontal first} {
    dowel::route_corners {0 0 2 1} hv
} {0 0 2 0 2 1}
test route-corners-2 {vertical first} {
    dowel::route_corners {0 0 2 1} vh
} {0 0 0 1 2 1}
test route-corners-3 {straight steps add no corner} {
    dowel::route_corners {0 0 2 0 2 3} hv
} {0 0 2 0 2 3}

test route-plan-1 {a straight wire grows half its width at each end} {
    dowel::route_plan [dowel::route_check {-layer m2 -width 0.2 -points {0 0 2 0}}]
} {{m2 -0.1 -0.1 2.1 0.1}}
test route-plan-2 {an L wire overlaps at its corner} {
    dowel::route_plan [dowel::route_check {-layer m3 -width 0.5 -points {1 1 3 4} -bend vh}]
} {{m3 0.75 0.75 1.25 4.25} {m3 0.75 3.75 3.25 4.25}}

test route-draw-1 {a wire is painted in the edit cell} -setup {
    set previous [cellname list window]
    cellname create t_route_draw
    load t_route_draw
    box values 0 0 0 0
} -body {
    dowel::route -layer m2 -width 0.2 -points {0 0 2 0 2 1}
    load $previous
    cell_size t_route_draw
} -cleanup {
    load $previous
    cellname delete t_route_draw
} -result {2.2 1.2}

# ------------------------------------------------------------
#  Via stacks
# ------------------------------------------------------------
test via-same {from and to equal} \
    {route_refused {dowel::via -from m2 -to m2 -at {0 0}}} \
    {dowel::via: -to m2 equals -from, allowed to one of the other metals|no new cell}
test via-layer {no li} \
    {route_refused {dowel::via -from li -to m2 -at {0 0}}} \
    "dowel::via: -from li is not known, allowed from one of: m1, m2, m3, m4|no new cell"
test via-at-grid {point off the grid} \
    {route_refused {dowel::via -from m1 -to m2 -at {0.0025 0}}} \
    "dowel::via: -at {0.0025 0} is off the grid, allowed $range(at)|no new cell"
test via-at-pair {three coordinates} \
    {route_refused {dowel::via -from m1 -to m2 -at {0 0 0}}} \
    "dowel::via: -at {0 0 0} is not one point, allowed $range(at)|no new cell"
test via-at-missing {missing -at} \
    {route_refused {dowel::via -from m1 -to m2}} \
    "dowel::via: missing -at, allowed $range(at)|no new cell"
test via-kit {kit nokit} \
    {route_refused {dowel::via -from m1 -to m2 -at {0 0} -kit nokit}} \
    {dowel::via: -kit nokit is not known, allowed kit one of: sky130|no new cell}

# Pads are via size plus 0.05 a side, or the side of the metal's least
# area where that is larger (m3 and m4: sqrt 0.24 = 0.49).
test via-pad-1 {pad sides} {
    list [dowel::via_pad m1 1 2] [dowel::via_pad m2 1 2] [dowel::via_pad m2 1 3] \
         [dowel::via_pad m3 2 3] [dowel::via_pad m4 3 4]
} {0.36 0.36 0.38 0.49 0.49}

test via-plan-1 {a stack from m1 to m3 in either order} {
    list [dowel::via_plan [dowel::via_check {-from m1 -to m3 -at {1 1}}]] \
         [expr {[dowel::via_plan [dowel::via_check {-from m3 -to m1 -at {1 1}}]] eq \
                [dowel::via_plan [dowel::via_check {-from m1 -to m3 -at {1 1}}]]}]
} {{{m1 0.82 0.82 1.18 1.18} {m2 0.81 0.81 1.19 1.19} {m3 0.755 0.755 1.245 1.245} {via1 0.87 0.87 1.13 1.13} {via2 0.86 0.86 1.14 1.14}} 1}

tcltest::cleanupTests
