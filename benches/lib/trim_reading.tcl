# one tester reading of the simulated part: a start-up at one code at 27 C, 2.5 V and 1 mA, and the
# mean of VOUT over the last 3 us of 70 us, because the soft start leaves a few millivolts that decay
# over some 10 us. Decks differ only in the code, so one sample keeps its mismatch in every reading.

proc trim_reading {folder header netlist root code} {
    set deck [join [list "lovar trim reading at code $code" \
        ".include $header" ".include $netlist" \
        ".include [file join $root spice lovar.spice]" \
        ".include [file join $root benches lib load.spice]" \
        ".include [file join $root benches lib pins.spice]" \
        ".param code=$code" \
        ".options method=trap trtol=1 reltol=1e-4"] \n]
    append deck {
vin VIN 0 pwl(0 0 1u 2.5)
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_high pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
iload 0 load_control 0.1m
xload VOUT load_control load_sink
.control
option temp=27
save v(VOUT)
tran 50n 70u uic
meas tran level avg v(VOUT) from=67u to=70u
meas tran early avg v(VOUT) from=60u to=63u
let vout = level
let drift_mv = abs(level - early)*1000
echo "vout = $&vout"
echo "drift_mv = $&drift_mv"
.endc
.end
}
    set figures [ngspice::run $folder code_$code $deck {vout drift_mv}]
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
