# One tester reading of the simulated part at 27 C, 2.5 V and 1 mA: the mean of VOUT over the last
# 3 us of the run. The first reading of a part is a start-up of 70 us, because the soft start leaves
# a few millivolts that decay over some 10 us, and its last point is kept. A later reading writes its
# code to the part powered in that state and runs 30 us, as a tester writes codes to a live part.
# Where ngspice finds no first time point from that state, the code is read from a start-up of its
# own instead. Decks differ only in the code, so one sample keeps its mismatch in every reading.

source [file join [file dirname [info script]] settled.tcl]

proc trim_reading {folder header netlist root code} {
    set state [file join $folder reading_state.txt]
    if {[file exists $state]} {
        if {![catch {trim_run $folder $header $netlist $root $code $state} vout]} {
            return $vout
        }
        puts "code $code: no reading from the powered state ([lindex [split $vout \n] 0]), read from a start-up"
    }
    trim_run $folder $header $netlist $root $code {}
}

# one run of a reading: a start-up without STATE, from the initial conditions in STATE with it
proc trim_run {folder header netlist root code state} {
    set deck [ngspice::head "lovar trim reading at code $code" $header $netlist $root \
        ".param code=$code" \
        ".options method=trap trtol=1 reltol=1e-4"]
    set keep [expr {![file exists [file join $folder reading_state.txt]]}]
    if {$state eq ""} {
        set name code_$code
        set supplies {
vin VIN 0 pwl(0 0 1u 2.5)
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})
}
        set run "set filetype=ascii\nsave all\ntran 50n 70u 60u 50n uic\n"
        if {$keep} {
            append run "write reading_state.raw\n"
        }
        set stop 70
    } else {
        set name code_${code}_powered
        set handle [open $state]
        set supplies "[read $handle]\nvin VIN 0 2.5\nvdvdd DVDD 0 {dvdd}\nven en_high 0 {dvdd}\n"
        close $handle
        set run "save v(VOUT)\ntran 50n 30u\n"
        set stop 30
    }
    append deck $supplies {
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_high pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
iload 0 load_control 0.1m
xload VOUT load_control load_sink
.control
option temp=27
} $run "
meas tran level avg v(VOUT) from=[expr {$stop - 3}]u to=${stop}u
meas tran early avg v(VOUT) from=[expr {$stop - 10}]u to=[expr {$stop - 7}]u
let vout = level
let drift_mv = abs(level - early)*1000
echo \"vout = \$&vout\"
echo \"drift_mv = \$&drift_mv\"
.endc
.end
"
    set figures [ngspice::run $folder $name $deck {vout drift_mv}]

    # The first start-up's last point, as initial conditions of the later readings. Nodes driven by
    # the bench's sources are left out, so that the trim pins take the new code.
    if {$state eq "" && $keep} {
        set raw [file join $folder reading_state.raw]
        set conditions [settled::conditions $raw {^(xpins\..*|vin|dvdd|en_high)$}]
        file delete $raw
        set handle [open [file join $folder reading_state.txt] w]
        puts $handle $conditions
        close $handle
    }

    # a reading still moving by more than a millivolt is not a settled part
    if {[dict get $figures drift_mv] > 1.0} {
        error "code $code: VOUT still moves [dict get $figures drift_mv] mV over the last 10 us"
    }
    dict get $figures vout
}

# the procedure on the simulated part; a rejected part gives its nearest reading, so that the rows
# judge it, and any other error stops the bench
proc trim_part {folder header netlist root} {
    set datalog [file join $folder datalog.txt]
    file delete [file join $folder reading_state.txt]
    if {![catch {lovar_trim::run [list trim_reading $folder $header $netlist $root] $datalog} result options]} {
        return $result
    }
    if {[dict get $options -errorcode] ne {LOVAR_TRIM REJECT}} {
        return -options $options $result
    }
    puts "rejected: $result"
    set readings [lovar_trim::read_file $datalog]
    set nearest [lindex [lsort -real -index 1 [lmap {code vout} $readings {
        list $code [expr {abs($vout - $lovar_trim::target)}]
    }]] 0 0]
    dict create code $nearest vout [dict get $readings $nearest] \
        untrimmed [dict get $readings $lovar_trim::middle] readings [dict size $readings]
}
