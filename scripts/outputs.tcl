# Output paths of a generator: one argument an output, each defaulting to a
# path below the repository root. Shared by the gen_*.tcl scripts.
#
# outputs USAGE DEFAULT ?DEFAULT ...?, each DEFAULT a list of path parts

proc outputs {usage args} {
    global argv
    if {[llength $argv] > [llength $args]} {
        puts stderr "usage: $usage"
        exit 1
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set paths {}
    foreach default $args given [lrange $argv 0 [expr {[llength $args] - 1}]] {
        lappend paths [expr {$given ne "" ? $given : [file join $root {*}$default]}]
    }
    return $paths
}
