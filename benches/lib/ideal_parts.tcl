namespace eval ideal_parts {
    variable parts {comparator preset vcm}
}

# replaces every line that matches pattern by the lines of replacement, and fails unless exactly count matched
proc ideal_parts::replace {text pattern replacement count what} {
    set found [regsub -all -line $pattern $text $replacement text]
    if {$found != $count} {
        error "ideal_parts: $found lines of $what in the deck, $count expected"
    }
    return $text
}

# The decision is taken on the top plates themselves when clk_cmp rises, with no offset, no input
# switch and no array-side capacitance. The hold timing of the known-answer comparator drives parted.
proc ideal_parts::comparator_subcircuit {} {
    return [join {
        ".subckt comparator_ideal inp inn clk_cmp compare vcm vbias outp outn parted vdda vssa"
        "bdecide sign vssa v = v(inp) - v(inn) > 0 ? 1 : 0"
        "aclock \[clk_cmp\] \[clock\] ideal_clock_bridge"
        "asign \[sign\] \[sign_digital\] ideal_sign_bridge"
        "aflop sign_digital clock zero zero decision decision_b ideal_flop"
        "azero zero ideal_zero"
        "aout \[decision decision_b\] \[outp outn\] ideal_out_bridge"
        "acompare \[compare\] \[compare_digital\] ideal_clock_bridge"
        "ahold compare_digital hold_digital ideal_hold"
        "aparted \[hold_digital\] \[parted\] ideal_out_bridge"
        ".model ideal_clock_bridge adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)"
        ".model ideal_sign_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)"
        ".model ideal_flop d_dff(clk_delay=1n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)"
        ".model ideal_zero d_pulldown(load=1f)"
        ".model ideal_out_bridge dac_bridge(out_low=0 out_high=\{vdd\} t_rise=0.2n t_fall=0.2n)"
        ".model ideal_hold d_inverter(rise_delay=1n fall_delay=0.1n)"
        ".ends comparator_ideal"
    } \n]
}

# Deck text with one part of the converter made ideal. The level of an ideal vcm is in volts.
proc ideal_parts::apply {text part {level {}}} {
    variable parts
    switch -- $part {
        comparator {
            set text [replace $text {^(xcmp\s.*\s)comparator[ \t]*$} {\1comparator_ideal} 1 "the comparator instance"]
            return [replace $text {^\.control[ \t]*$} "[comparator_subcircuit]\n\n.control" 1 ".control"]
        }
        preset {
            # the middle nodes go to ground through 1 kohm while preset is high, and float otherwise
            return [replace $text {^xpre_([pn][01])\s+(mid_[pn][01])\s.*$} \
                {bpre_\1 \2 vssa i = v(\2) * (v(preset) > 0.9 ? 1m : 1p)} 4 "the preset devices"]
        }
        vcm {
            if {![string is double -strict $level] || $level <= 0} {
                error "ideal_parts: ideal vcm needs a level in volts, not '$level'"
            }
            # the buffer keeps its decoupling and bias but drives a node of its own
            return [replace $text {^xbuffer\s+vcm_tap\s+vcm\s+(.*)$} \
                "xbuffer vcm_tap vcm_buffered \\1\nvvcm_ideal vcm vssa [format %.9g $level]" 1 "the vcm buffer instance"]
        }
        default {
            error "ideal_parts: unknown part '$part', one of [join $parts {, }]"
        }
    }
}

# trimmed vcm in volts from the log of the trim search, VREF / 2 plus its residual
proc ideal_parts::trimmed_vcm {text vref} {
    if {![regexp -line {^residual_mv = (\S+)$} $text -> residual] || ![string is double -strict $residual]} {
        error "ideal_parts: the trim log holds no residual_mv"
    }
    if {![string is double -strict $vref] || $vref <= 0} {
        error "ideal_parts: '$vref' is no reference voltage"
    }
    return [expr {$vref / 2 + 1e-3 * $residual}]
}
