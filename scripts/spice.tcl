# netlist reading and ngspice set-up shared by the project's scripts
namespace eval spice {}

# the lines of a netlist with each + continuation joined to the line before it
proc spice::joined_lines {path} {
    set stream [open $path r]
    set lines {}
    foreach line [split [read $stream] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $stream
    return $lines
}

# ngspice's start-up file for a run outside the sign-off tool, which brings its own, with
# compiled models of the project's own after the kit's
proc spice::spiceinit {dir {models {}}} {
    global env
    if {[info exists env(SPICE_USERINIT_DIR)]} {
        return
    }
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set stream [open [file join $dir .spiceinit] w]
    puts $stream "set num_threads=1\nset ng_nomodcheck\nosdi $osdi/psp103.osdi\nosdi $osdi/psp103_nqs.osdi\nosdi $osdi/r3_cmc.osdi"
    foreach model $models {
        puts $stream "osdi [file normalize $model]"
    }
    close $stream
}
