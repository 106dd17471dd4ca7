if {[catch {
    lappend auto_path [file join [pwd] .. .. lib]
    package require dogwood
    addpath ../../leaf
    units internal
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

    # A body that is not named VSS, and a shield left on the ring's net with the
    # rim's via2 erased, so that it is no longer on the bottom plates.
    dogwood::mim_array {name mim_body_renamed rows 3 columns 4 ports {body NODE_1}}
    dogwood::mim_array {name mim_shield_apart rows 1 columns 1}
    load mim_shield_apart
    box -10um -10um 50um 50um
    erase via2
    select top cell
    save mim_shield_apart

    # MIM DUMMIES
    # Units of a 1 by 2 array count from the bottom left, four to a row with the
    # dummies, so unit 10 is the dummy over the second live unit.
    dogwood::mim_array {name mim_dummy_top rows 1 columns 2}
    load mim_dummy_top
    select cell mim_unit_10
    delete
    box 24um 24um 36um 36um
    erase via3
    erase metal4
    select top cell
    save mim_dummy_top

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

    # ARMS IN A CELL ABOVE
    # The ratio array placed bare, and placed with a port of the cell on each of
    # its own ports.
    dogwood::start_cell arms_unlabelled
    dogwood::place res_small 0 0 0
    dogwood::finish_cell arms_unlabelled .
    dogwood::start_cell arms_labelled
    dict for {net runs} [dogwood::place_cell res_small.mag 0 0] {
        if {$net ne ""} {
            dogwood::port_label $net {*}[lindex $runs 0]
        }
    }
    dogwood::finish_cell arms_labelled .

    # ARRAYS OF SUBCELLS
    # A ring cell arrayed 3 by 2 and 3 by 1, for the names Magic gives the
    # elements' labels.
    dogwood::guard_ring {name ring_unit kind ptap box {0 0 2 2}}
    foreach {name columns rows} {arrayed 3 2 arrayed_row 3 1} {
        dogwood::start_cell $name
        dogwood::place ring_unit 0 0 0
        select cell ring_unit_0
        # the box sets the pitch of the elements
        box 0 0 10um 10um
        array $columns $rows
        dogwood::finish_cell $name .
    }
} message]} {
    puts stderr "cases.tcl: $message"
    exit 1
}
quit -noprompt
