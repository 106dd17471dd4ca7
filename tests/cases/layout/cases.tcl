# Small layouts for the layout checker's tests. Run in Magic from the folder the
# cells are saved in, with the leaves at ../../leaf; the name of each cell says
# what the checker must find in it.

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
} message]} {
    puts stderr "cases.tcl: $message"
    exit 1
}
quit -noprompt
