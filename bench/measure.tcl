# ============================================================================
# measure.tcl    Command line for the DCA bench figures
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure_lib.tcl]

if {[catch {::measure::main $argv} figures]} {
    puts stderr "measure: [string map {\n { }} $figures]"
    exit 1
}
foreach {name value} $figures {
    puts "$name = [::measure::format_value $value]"
}
exit 0
