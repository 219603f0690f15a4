package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tools [file join $root tools]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

proc ohms {script} {
    global python tools
    exec $python -c "import sys; sys.path.insert(0, '$tools'); import wire_ohms; $script"
}

# net x: its port x, a joint x__1 10 ohm away, ends x__2 and x__3 beyond it
set star {[('x', 'x__1', 10.0), ('x__1', 'x__2', 20.0), ('x__1', 'x__3', 30.0), ('y__1', 'y', 5.0)]}

test wire-1 {series pieces add, and a piece of another net is left out} -body {
    ohms "net = wire_ohms.Net($star, 'x'); print(round(net.ohms(\['x'\], \['x__2'\]), 6))"
} -result 30.0

test wire-2 {tied groups take their pieces in parallel} -body {
    ohms "net = wire_ohms.Net(\[('x', 'x__1', 10.0), ('x', 'x__2', 30.0)\], 'x'); print(round(net.ohms(\['x'\], \['x__1', 'x__2'\]), 6))"
} -result 7.5

test wire-3 {a star reads the piece up to the point where the paths part, in either order} -body {
    list [ohms "net = wire_ohms.Net($star, 'x'); print(round(wire_ohms.star(net, \['x'\], \['x__2'\], \['x__3'\]), 6))"] \
        [ohms "net = wire_ohms.Net($star, 'x'); print(round(wire_ohms.star(net, \['x'\], \['x__3'\], \['x__2'\]), 6))"]
} -result {10.0 10.0}

test wire-4 {a missing netlist fails} -body {
    catch {exec $python [file join $tools wire_ohms.py] [file join $root tests cases absent.spice]}
} -result 1

cleanupTests
