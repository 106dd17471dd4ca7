if {[catch {
    lappend auto_path [file join [pwd] .. .. lib]
    package require dogwood
    addpath ../../leaf
    snap internal

    proc nfet_in {name kind box} {
        dogwood::start_cell $name
        dogwood::place nfet5_finger 0 0 0
        if {$kind ne ""} {
            dogwood::draw_ring $kind $box
        }
        dogwood::finish_cell $name .
    }

    # RINGS
    nfet_in ring_closed ptap {0 0 3.5 6.5}
    nfet_in ring_none "" {}
    nfet_in ring_outside ptap {10 0 13.5 6.5}
    nfet_in ring_wrong_kind nwell {0 0 3.5 6.5}
    nfet_in ring_gap ptap {0 0 3.5 6.5}
    load ring_gap
    select cell ptap_ring_segment_3
    move e 0.005um
    select top cell
    save ring_gap

    # RINGS ALONE
    # In a ring round a 5 um box, segment 28 is in the middle of the top side and
    # segment 20 on the right side.
    dogwood::guard_ring {name tap_closed kind ptap box {0 0 5 5}}
    foreach {name segment direction distance} {tap_gap 28 n 0.5um tap_apart 20 e 3um} {
        dogwood::guard_ring [list name $name kind ptap box {0 0 5 5}]
        load $name
        select cell ptap_ring_segment_$segment
        move $direction $distance
        select top cell
        save $name
    }
    dogwood::guard_ring {name tap_nwell_gap kind nwell box {0 0 5 5}}
    load tap_nwell_gap
    select cell nwell_ring_segment_28
    move n 0.5um
    select top cell
    save tap_nwell_gap
    dogwood::mim_array {name mim_tap_gap rows 1 columns 1}
    load mim_tap_gap
    select cell ptap_ring_segment_5
    delete
    select top cell
    save mim_tap_gap

    # SHIELDS
    dogwood::mim_array {name mim_shielded rows 1 columns 1}
    dogwood::start_cell mim_bare
    dogwood::place mim_unit 0 0 0
    dogwood::finish_cell mim_bare .
    dogwood::start_cell mim_wrong_net
    dogwood::place mim_unit 0 0 0
    dogwood::port_label SHIELD metal2 -0.5 -0.5 12.5 12.5
    dogwood::finish_cell mim_wrong_net .

    # ROWS
    foreach {name direction distance} {
        row_symmetric {} 0 row_inward e 0.5um row_outward w 3.5um row_no_dummy {} 0
    } {
        dogwood::diffpair_abba [list name $name kind n fingers 2]
        if {$direction ne ""} {
            load $name
            select cell nfet5_finger_0
            move $direction $distance
            select top cell
            save $name
        }
    }
    load row_no_dummy
    select cell nfet5_finger_0
    delete
    select top cell
    save row_no_dummy

    # A mirror's row has every gate on one net, and is matched all the same.
    dogwood::mirror_interdigitated {name mirror_no_dummies kind p ratios {1 4} fingers 1}
    load mirror_no_dummies
    foreach use {pfet5_finger_0 pfet5_finger_6} {
        select cell $use
        delete
    }
    select top cell
    save mirror_no_dummies

    # RESISTOR ARMS
    dogwood::res_ratio {name res_small ratio {1 1} units 2}
    dogwood::res_ratio {name res_no_dummy ratio {1 1} units 2}
    load res_no_dummy
    select cell rhpo_segment_0
    delete
    select top cell
    save res_no_dummy

    # LONE ROWS
    # A series string of two rows of two segments and a device row of two
    # fingers, whole and with the left or the right dummy of the first row taken out.
    foreach name {string_lone string_no_left string_no_right} {
        dogwood::res_string [list name $name segments 4 mode series rows 2]
    }
    foreach name {device_lone device_no_left device_no_right} {
        dogwood::device_row [list name $name kind n fingers 2]
    }
    foreach {name use} {
        string_no_left rhpo_segment_0 string_no_right rhpo_segment_3
        device_no_left nfet5_finger_0 device_no_right nfet5_finger_3
    } {
        load $name
        select cell $use
        delete
        select top cell
        save $name
    }

    # TWO RINGS SIDE BY SIDE
    # Rows of 2 and 4 fingers a side at one height, each pair in its own ring.
    dogwood::diffpair_abba {name pair_two kind n fingers 2}
    dogwood::diffpair_abba {name pair_four kind n fingers 4}
    foreach {name left} {two_rings pair_two two_rings_moved row_inward} {
        dogwood::start_cell $name
        dogwood::place $left 0 0 0
        dogwood::place pair_four 30 0 0
        dogwood::finish_cell $name .
    }
} message]} {
    puts stderr "cases.tcl: $message"
    exit 1
}
quit -noprompt
