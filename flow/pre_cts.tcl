# SHARED CLOCK INVERTERS
# The falling-edge registers share two clock inverters of at most eight loads.
# The stock CTS step clones each clock inverter next to every register it
# drives, which gave the controller thirty inverters on the clock, so that step
# is left out. CTS does not buffer below the inverters.
proc repair_clock_inverters {} {
    puts "pre_cts.tcl: clock inverters kept shared"
}
