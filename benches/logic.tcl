set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file normalize [file join $root build logic]]
}
file mkdir $folder
set errors 0

proc complain {message} {
    global errors
    puts stderr "logic: $message"
    incr errors
}

# Compiles SOURCES into NAME.vvp, runs it with ARGUMENTS and returns the number printed as FIGURE,
# or an empty string after a complaint.
proc simulate {name sources arguments figure} {
    global root folder
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths > [file join $folder $name.compile.log] 2>@1}]} {
        complain "$name does not compile (see [file join $folder $name.compile.log])"
        return ""
    }
    set status [catch {exec vvp -n $image {*}$arguments > $log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        complain "$name stopped with an error (see $log)"
    }
    set found [regexp -all -line -inline "^$figure = (.*)\$" $text]
    if {[llength $found] != 2} {
        complain "$name printed [expr {[llength $found] / 2}] lines of $figure (see $log)"
        return ""
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value] || $value < 0} {
        complain "$name printed $figure = $value (see $log)"
        return ""
    }

    # the model's outputs pass through as figures of their own
    foreach {line key number} [regexp -all -line -inline {^(vout_\w+) = (\S+)$} $text] {
        if {[string is double -strict $number]} {
            puts "$key = $number"
        }
    }
    return $value
}

# reset test
set unknown [simulate lovar_trim_reset {rtl/lovar_trim.sv tb/lovar_trim_reset.sv} {} unknown_outputs]

# trim table from the divider at tt
set parameters [file join $folder lovar_model.params]
file delete -force $parameters
if {[catch {exec tclsh [file join $root model extract.tcl] -trim $parameters > [file join $folder extract.log] 2>@1}]} {
    complain "the trim table extraction failed (see [file join $folder extract.log])"
}

# self-checking bench around the model
set failures ""
if {[file isfile $parameters]} {
    set failures [simulate lovar_trim_tb {rtl/lovar_trim.sv model/lovar_model.sv tb/lovar_trim_tb.sv} \
        [list +params=$parameters] failures]
}

if {$failures ne ""} {
    puts "failures = $failures"
}
if {$unknown ne ""} {
    puts "unknown_outputs = $unknown"
}
exit [expr {$errors > 0}]
