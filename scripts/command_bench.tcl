# ==============================================================================
#  command_bench.tcl    shared steps of the command benches
# ==============================================================================

namespace eval ::bench {}

# ------------------------------------------------------------------------------
#  Files and environment
# ------------------------------------------------------------------------------

proc ::bench::read_file {path} {
    if {![file readable $path]} {
        command_line::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        command_line::fail "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Fills every field between at signs, and fails on one left unfilled
proc ::bench::fill {template fields} {
    set text [string map $fields $template]
    if {[regexp {@[A-Z_]+@} $text field]} {
        command_line::fail "template field $field left unfilled"
    }
    return $text
}

# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

# Lines "name = value" of a log, as a dict
proc ::bench::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![command_line::is_finite $value]} {
                command_line::fail "$name came out as '$value'"
            }
            dict set found $name $value
        }
    }
    return $found
}

# View of int1 in the netlist that signoff handed over: "schematic" where
# its subcircuit holds the network and OTA1 as instances, "extracted" where
# it is the flat netlist of the layout. A netlist without int1 fails.
proc ::bench::int1_view {netlist} {
    set inside 0
    set found 0
    set instances 0
    regsub -all {\n\+} [read_file $netlist] " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+int1\s} $line]} {
            set inside 1
            incr found
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*x\S*\s.*\s(int1_network|ota1)\s*$} $line]} {
            incr instances
        }
    }
    if {$found != 1} {
        command_line::fail "$netlist defines int1 $found times, once is needed"
    }
    return [expr {$instances ? "schematic" : "extracted"}]
}

proc ::bench::require {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            command_line::fail "$source printed no $name"
        }
    }
}

# ------------------------------------------------------------------------------
#  Simulation
# ------------------------------------------------------------------------------

# CPU seconds of the children that this process has waited for. The fields
# after the command name start at field 3, so cutime (16) and cstime (17) sit
# at indices 13 and 14.
proc ::bench::children_cpu {} {
    set stat   [read_file /proc/self/stat]
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks  [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# Runs one deck in the folder on one thread and returns the log. ngspice
# reads .spiceinit from its working folder before the deck.
proc ::bench::ngspice {folder deck} {
    write_file [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set text [read_file $log]
    cd $here
    if {$status} {
        command_line::fail "ngspice failed ($message), see $folder/$log"
    }
    foreach pattern {{^Error} {aborted} {[Tt]imestep too small} {singular matrix}} {
        if {[regexp -line -- $pattern $text line]} {
            command_line::fail "ngspice reported '$line', see $folder/$log"
        }
    }
    return $text
}

# ------------------------------------------------------------------------------
#  Runs shared between benches
# ------------------------------------------------------------------------------

# Files that a deck reads, by its .include and .lib lines, followed into the
# project's own files. Kit files are named but not read, because they never
# change under a run.
proc ::bench::deck_sources {path {seen {}}} {
    if {[dict exists $seen $path]} {
        return $seen
    }
    dict set seen $path 1
    if {[info exists ::env(PDK_ROOT)] && [string first $::env(PDK_ROOT) $path] == 0} {
        return $seen
    }
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $line -> target]} {
            if {[file pathtype $target] eq "relative"} {
                set target [file join [file dirname $path] $target]
            }
            set seen [deck_sources [file normalize $target] $seen]
        }
    }
    return $seen
}

# Runs a deck, or takes its log and output files from an earlier run of the
# same deck by another bench. The key holds the deck with its folder taken
# out, every project file that it reads without its comment lines (the
# netlist's title names its bench) and the compiled sequencer logic,
# so that any change of the circuit or the run gives a new key. The first
# bench to start simulates, and keeps its files under build/run_cache by the
# rename of a whole folder.
proc ::bench::shared_ngspice {root folder deck outputs} {
    set text [string map [list $folder @FOLDER@] [read_file [file join $folder $deck]]]
    set digests {}
    set deck_path [file normalize [file join $folder $deck]]
    foreach path [lsort [dict keys [deck_sources $deck_path]]] {
        if {$path eq $deck_path} {
            continue
        } elseif {[info exists ::env(PDK_ROOT)] && [string first $::env(PDK_ROOT) $path] == 0} {
            lappend digests $path
        } elseif {![file exists $path]} {
            command_line::fail "$deck reads $path, which does not exist"
        } else {
            lappend digests [lindex [exec grep -v {^\*} $path | sha256sum] 0]
        }
    }
    foreach path [lsort [glob -nocomplain [file join $root build rtl *]]] {
        if {[file isfile $path]} {
            lappend digests [lindex [exec sha256sum $path] 0]
        }
    }
    set channel [file tempfile key_path]
    puts -nonewline $channel "$text\n[join $digests \n]"
    close $channel
    set key [lindex [exec sha256sum $key_path] 0]
    file delete $key_path
    set cache [file join $root build run_cache $key]
    set log [file rootname $deck].log
    file mkdir [file dirname $cache]

    # A bench that finds the same run going in another bench waits for it
    # rather than simulate it twice. The lock names the running bench's
    # process, and a lock whose process has gone is taken over.
    set lock $cache.running
    while {![file isdirectory $cache]} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            break
        }
        # The lock may go between the two steps, when its run ends
        if {[catch {read_file $lock} owner]} {
            continue
        }
        set owner [string trim $owner]
        if {$owner ne "" && ![file exists /proc/$owner]} {
            file delete -force $lock
            continue
        }
        after 5000
    }

    if {[file isdirectory $cache]} {
        foreach path [concat [list [file join $folder $log]] $outputs] {
            file copy -force [file join $cache [file tail $path]] $path
        }
        return [list [read_file [file join $folder $log]] 1]
    }

    try {
        set result [ngspice $folder $deck]
        set staging $cache.[pid]
        file mkdir $staging
        foreach path [concat [list [file join $folder $log]] $outputs] {
            file copy -force $path [file join $staging [file tail $path]]
        }
        if {[catch {file rename $staging $cache}]} {
            file delete -force $staging
        }
    } finally {
        file delete -force $lock
    }
    return [list $result 0]
}
