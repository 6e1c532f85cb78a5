set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. benches lib ideal_parts.tcl]

set deck [join {
    "xcmp top_p top_n clk_cmp compare vcm vbias outp outn parted vdda vssa comparator"
    "xbuffer vcm_tap vcm vbias vdda vssa vcm_buffer"
    "xpre_p1 mid_p1 preset_gate vssa vcm sky130_fd_pr__pfet_01v8 w=0.42 l=0.5"
    "xpre_p0 mid_p0 preset_gate vssa vcm sky130_fd_pr__pfet_01v8 w=0.42 l=0.5"
    "xpre_n1 mid_n1 preset_gate vssa vcm sky130_fd_pr__pfet_01v8 w=0.42 l=0.5"
    "xpre_n0 mid_n0 preset_gate vssa vcm sky130_fd_pr__pfet_01v8 w=0.42 l=0.5"
    ".control"
    "tran 1n 1u"
    ".endc"
} \n]

proc lines_of {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# comparator: the instance takes the ideal one, defined once ahead of the control
set ideal [ideal_parts::apply $deck comparator]
testing::check comparator_instance {lines_of $ideal {^xcmp}} {{xcmp top_p top_n clk_cmp compare vcm vbias outp outn parted vdda vssa comparator_ideal}}
testing::check comparator_defined {llength [lines_of $ideal {^\.subckt comparator_ideal }]} 1
testing::check comparator_before_control {expr {[string first ".subckt comparator_ideal" $ideal] < [string first ".control" $ideal]}} 1
testing::check comparator_decides_on_plates {lines_of $ideal {^bdecide}} {{bdecide sign vssa v = v(inp) - v(inn) > 0 ? 1 : 0}}
testing::check comparator_rest_kept {lines_of $ideal {^xbuffer|^xpre_}} [lrange [split $deck \n] 1 5]

# preset: four ideal switches to ground, nothing else touched
set ideal [ideal_parts::apply $deck preset]
testing::check preset_switches {lines_of $ideal {^bpre_n0}} {{bpre_n0 mid_n0 vssa i = v(mid_n0) * (v(preset) > 0.9 ? 1m : 1p)}}
testing::check preset_devices_gone {llength [lines_of $ideal {^xpre_}]} 0
testing::check preset_count {llength [lines_of $ideal {^bpre_}]} 4

# vcm: the source at the level given, the buffer on a node of its own
set ideal [ideal_parts::apply $deck vcm 0.6001]
testing::check vcm_source {lines_of $ideal {^vvcm_ideal}} {{vvcm_ideal vcm vssa 0.6001}}
testing::check vcm_buffer_apart {lines_of $ideal {^xbuffer}} {{xbuffer vcm_tap vcm_buffered vbias vdda vssa vcm_buffer}}

# a deck without the part, an unknown part or no level fails
testing::fails comparator_missing {ideal_parts::apply [string map {comparator cmp} $deck] comparator} "*0 lines of the comparator instance*"
testing::fails preset_short {ideal_parts::apply [string map {xpre_n0 xkeep_n0} $deck] preset} "*3 lines of the preset devices*, 4 expected"
testing::fails vcm_missing {ideal_parts::apply [string map {xbuffer xbuf} $deck] vcm 0.6} "*0 lines of the vcm buffer instance*"
testing::fails vcm_no_level {ideal_parts::apply $deck vcm} "*needs a level*"
testing::fails vcm_garbled_level {ideal_parts::apply $deck vcm 0.6x} "*needs a level*"
testing::fails unknown_part {ideal_parts::apply $deck ladder} "*unknown part 'ladder'*"

# trimmed level: half of VREF plus the residual, in volts
testing::near trimmed_below {ideal_parts::trimmed_vcm "trim_code = 15\nresidual_mv = -0.5\n" 1.2} 0.5995 1e-12
testing::near trimmed_above {ideal_parts::trimmed_vcm "trim_code = 15\nresidual_mv = 0.25\n" 1.2} 0.60025 1e-12
testing::fails trimmed_missing {ideal_parts::trimmed_vcm "trim_code = 15\n" 1.2} "*no residual_mv*"
testing::fails trimmed_garbled {ideal_parts::trimmed_vcm "residual_mv = -0.o5\n" 1.2} "*no residual_mv*"
testing::fails trimmed_no_vref {ideal_parts::trimmed_vcm "residual_mv = 0.1\n" abc} "*no reference voltage*"

testing::finish
