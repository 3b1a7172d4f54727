# The model's testbenches, compiled with the SAR logic in Icarus

namespace eval model_sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Compile a testbench of model/ with the logic, the core model and their wrapper
proc model_sim::compile {testbench compiled} {
    variable root
    exec iverilog -g2012 -o $compiled [file join $root rtl sar_logic.sv] \
        [file join $root model punch_sar_model.sv] [file join $root model punch_sar_adc.sv] \
        [file join $root model $testbench] 2>@1
    return $compiled
}
