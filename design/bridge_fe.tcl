set design [dict create]

# A dict from lines of 'name value ;# note'.
proc fields {text} {
    set result {}
    foreach line [split $text \n] {
        regsub {;#.*$} $line {} line
        append result " " $line
    }
    return [string trim $result]
}

# BRIDGE
dict set design bridge [fields {
    exc_amplitude 0.1       ;# V peak
    frequency 100e3         ;# Hz
    nr {1 1}                ;# p q: nr*Rb over Rb
    rb_units 20             ;# rhpo segments in Rb
    cref_rows 8
    cref_columns 5          ;# 40 MiM units, 10 pF at tt
    sense_extra 0           ;# expected capacitance on SENSE outside the die, F
    cin_cm 0.25e-12         ;# amplifier input capacitance a side in common mode, F (design/sizing.tcl)
    cin_dm 1.39e-12         ;# the same in differential mode, Miller included, F (design/sizing.tcl)
    d 0.01                  ;# sensor change of the imbalance rows
}]

# CONSTANT-GM REFERENCE
# MP1 and MP2 (K times MP1) share a gate; RB in MP2's source sets I*RB = n*UT*ln(K).
# MN1 and MN2 force equal branch currents and MN3 copies them into MPT, the
# diode of the tail mirror.
dict set design bias [fields {
    mp1 4                   ;# pfet fingers, diode
    mp2 16                  ;# pfet fingers, K = mp2 / mp1
    rb 18                   ;# rhpo segments in series
    mn1 2                   ;# nfet fingers
    mn2 2                   ;# nfet fingers, diode
    mn3 40                  ;# nfet fingers, copy into the tail mirror
    ms1 1                   ;# nfet fingers, start-up pull-down of the pfet gates
    ms2 40                  ;# nfet fingers, start-up sense of the nfet gates
    rs 80                   ;# rhpo segments, start-up pull-up
    mirror_rows 2           ;# rows of the nfet mirror of MN1, MN2 and MN3
    mp2_rows 2
    rb_rows 2
    ms2_rows 2
    rs_rows 4
}]

# TAIL MIRROR
# Fingers of MPT (diode) and of each tail; one interdigitated pfet mirror.
dict set design tail [fields {
    reference 2
    preamp 2
    second 12               ;# each of the two second-stage tails
}]

# PREAMPLIFIER
dict set design preamp [fields {
    fingers 20              ;# pfet fingers a side in each row
    rows 2
    rl 10                   ;# rhpo segments of load, each side
}]

# SECOND STAGE
# Split sources joined by the degeneration resistor.
dict set design second [fields {
    fingers 12              ;# pfet fingers a side in each row
    rows 2
    rl 1                    ;# rhpo segments of load, each side
    rdeg 5                  ;# rhpo segments in parallel between the sources
}]
