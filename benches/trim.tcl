#!/usr/bin/env tclsh
# Production trim at 27 C, 2.5 V and 1 mA, run by the tester procedure on the simulated part. Each
# reading is a start-up at one code and the mean of VOUT over its last 3 us, 70 us after the supply
# rises, because the soft start leaves a few millivolts that decay over some 10 us. One
# sample keeps its mismatch in every reading because the decks differ only in the code.

set root [pwd]
source [file join $root benches lib ngspice.tcl]
source [file join $root tester lovar_trim.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

proc reading {code} {
    global folder header netlist root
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

# a rejected part prints its nearest reading, so the row judges it; any other error stops the bench
set datalog [file join $folder datalog.txt]
if {[catch {lovar_trim::run reading $datalog} result options]} {
    if {[dict get $options -errorcode] ne {LOVAR_TRIM REJECT}} {
        return -options $options $result
    }
    puts "rejected: $result"
    set readings [lovar_trim::read_file $datalog]
    set nearest [lindex [lsort -real -index 1 [lmap {code vout} $readings {
        list $code [expr {abs($vout - $lovar_trim::target)}]
    }]] 0 0]
    set result [dict create code $nearest vout [dict get $readings $nearest] \
        untrimmed [dict get $readings $lovar_trim::middle] readings [dict size $readings]]
}
puts "vout_untrimmed_v = [dict get $result untrimmed]"
puts "trim_code = [dict get $result code]"
puts "vout_trimmed_v = [dict get $result vout]"
puts "readings = [dict get $result readings]"
