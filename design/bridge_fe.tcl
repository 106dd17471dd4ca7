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
# diode of the tail mirror. MN1, MN3, MP2 and the preamplifier's tail are
# cascoded (group cascode below).
dict set design bias [fields {
    mp1 4                   ;# pfet fingers, diode
    mp2 17                  ;# pfet fingers, K = mp2 / mp1
    rb 15                   ;# rhpo segments in series
    mn1 2                   ;# nfet fingers
    mn2 2                   ;# nfet fingers, diode
    mn3 40                  ;# nfet fingers, copy into the tail mirror
    ms1 1                   ;# nfet fingers, start-up pull-down of the pfet gates
    ms2 88                  ;# nfet fingers, start-up sense of the nfet gates
    rs 36                   ;# rhpo segments, start-up pull-up
    mirror_rows 2           ;# rows of the nfet mirror of MN1, MN2 and MN3
    mp2_rows 1
    rb_rows 1
    ms2_rows 4
    rs_rows 2
}]

# CASCODES
# MC1 and MC3 hold the drains of MN1 and MN3 at MN2's level. Their gate VCN is
# the top of a stack of two nfet diodes fed from MBP, a copy of MP1: MB1 at MN2's
# current density and MB2 at theirs. MC2 and MCT hold the drains of MP2 and of
# the preamplifier's tail about one diode below VDD. Their gate VCP is the foot
# of a stack of two pfet diodes, MB3 and MB4, drawn by MBN, which mirrors MB1
# twice over; MB4 and MCT carry one current density. MC2 runs at half of it, so
# P2 sits some 30 mV under TM.
dict set design cascode [fields {
    mc1 1                   ;# nfet fingers, MN1's cascode
    mc3 20                  ;# nfet fingers, MN3's cascode
    mc2 1                   ;# pfet fingers, MP2's cascode
    mct 10                  ;# pfet fingers, the preamplifier tail's cascode
    mbp 4                   ;# pfet fingers, gate on PG
    mb1 2                   ;# nfet fingers, diode
    mb2 1                   ;# nfet fingers, diode on MB1
    mbn 4                   ;# nfet fingers, mirror of MB1
    mb3 4                   ;# pfet fingers, diode from VDD
    mb4 1                   ;# pfet fingers, diode under MB3
    mc3_rows 1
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
    fingers 10              ;# pfet fingers a side in each row
    rows 2
    rl 1                    ;# rhpo segments of load, each side
    rdeg 5                  ;# rhpo segments in parallel between the sources
}]
