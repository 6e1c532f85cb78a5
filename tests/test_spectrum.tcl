set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. benches lib spectrum.tcl]

set count 4096
set cycles 2039
set pi [expr {acos(-1.0)}]

proc sine {amplitude cycles {phase 0.3}} {
    set samples {}
    for {set n 0} {$n < $::count} {incr n} {
        lappend samples [expr {$amplitude * sin(2.0 * $::pi * $cycles * $n / $::count + $phase)}]
    }
    return $samples
}

proc quantized {samples} {
    lmap value $samples {expr {min(1023, max(0, int(floor($value + 512.0))))}}
}

proc gaussian {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $::pi * rand())}
}

proc enob {samples {cycles ""}} {
    dict get [spectrum::sinad $samples $cycles] enob_bits
}

# plain 10-bit quantization, coherent: full scale and -0.5 dBFS
testing::near quantized_full_scale {enob [quantized [sine 512.0 $cycles]] $cycles} 9.986 0.005
testing::near quantized_backed_off {enob [quantized [sine [expr {512.0 * 10 ** (-0.5 / 20)}] $cycles]] $cycles} 9.921 0.005
testing::check fundamental_bin {dict get [spectrum::sinad [quantized [sine 500.0 101]]] fundamental_bin} 101

# a third harmonic 40 dB down gives a SINAD of exactly 40 dB, with or without DC
set tone [sine 400.0 $cycles]
set harmonic [sine 4.0 [expr {(3 * $cycles) % $count}] 0.9]
set distorted [lmap a $tone b $harmonic {expr {$a + $b}}]
testing::near harmonic_sinad {dict get [spectrum::sinad $distorted] sinad_db} 40.0 1e-6
testing::near harmonic_enob {enob $distorted} [expr {(40.0 - 1.76) / 6.02}] 1e-6
testing::near harmonic_with_dc {enob [lmap value $distorted {expr {$value + 512.0}}]} [expr {(40.0 - 1.76) / 6.02}] 1e-6

# Gaussian noise of 1 rms on a 400 peak sine: 49.03 dB, fixed seed
expr {srand(11)}
set noisy [lmap value $tone {expr {$value + [gaussian]}}]
testing::near noise_enob {enob $noisy $cycles} [expr {(10 * log10(400.0 ** 2 / 2) - 1.76) / 6.02}] 0.03
set louder [lmap value $tone {expr {$value + 2.0 * [gaussian]}}]
testing::near noise_doubled {enob $louder $cycles} [expr {(10 * log10(400.0 ** 2 / 8) - 1.76) / 6.02}] 0.03

# the larger of two tones is the fundamental, in either order
set small [sine 40.0 700]
set large [sine 400.0 1300]
testing::check larger_second {dict get [spectrum::sinad [lmap a $small b $large {expr {$a + $b}}]] fundamental_bin} 1300
testing::check larger_first {dict get [spectrum::sinad [lmap a $large b [sine 40.0 1700] {expr {$a + $b}}]] fundamental_bin} 1300
testing::near two_tones {dict get [spectrum::sinad [lmap a $small b $large {expr {$a + $b}}]] sinad_db} 20.0 1e-6

# failures
testing::fails wrong_bin {spectrum::sinad $tone 2041} "*bin 2039, not in bin 2041*"
testing::fails not_coherent {spectrum::sinad [sine 400.0 2039.5]} "*not coherent*"
testing::fails not_power_of_two {spectrum::sinad [lrange $tone 0 999]} "*1000 samples*"
testing::fails too_short {spectrum::sinad [lrange $tone 0 31]} "*32 samples*"
testing::fails garbled_sample {spectrum::sinad [lreplace $noisy 5 5 7OO]} "*'7OO' is not a number*"
testing::fails pure_tone {spectrum::sinad [sine 400.0 $cycles 0.0]} "*no noise or distortion*"
testing::fails silent {spectrum::sinad [lrepeat $count 512]} "*no signal*"
testing::check read_codes {spectrum::read_samples [file join $here cases model_codes_short.txt]} {512 700 300}
testing::fails read_garbled {spectrum::read_samples [file join $here cases model_codes_garbled.txt]} "*'7OO' on line 2*"
testing::fails read_missing {spectrum::read_samples [file join $here cases model_codes_absent.txt]} "*cannot read*"

testing::finish
