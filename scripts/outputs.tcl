# Output paths of a generator: one argument an output, each defaulting to a
# path below the repository root. Shared by the gen_*.tcl scripts.
#
# outputs USAGE DEFAULT ?DEFAULT ...?, each DEFAULT a list of path parts

# the repository root, taken from this file's own place when it is sourced
set outputs_root [file dirname [file dirname [file normalize [info script]]]]

proc outputs {usage args} {
    global argv outputs_root
    if {[llength $argv] > [llength $args]} {
        puts stderr "usage: $usage"
        exit 1
    }
    set paths {}
    foreach default $args given [lrange $argv 0 [expr {[llength $args] - 1}]] {
        lappend paths [expr {$given ne "" ? $given : [file join $outputs_root {*}$default]}]
    }
    return $paths
}
