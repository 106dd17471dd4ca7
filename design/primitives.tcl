set primitives [dict create]

dict set primitives pair_p4 {
    proc diffpair_abba
    parameters {name pair_p4 kind p fingers 4 rows 1 sources common}
}
dict set primitives pair_n4 {
    proc diffpair_abba
    parameters {name pair_n4 kind n fingers 4 rows 1 sources common}
}
dict set primitives pair_n1x2 {
    proc diffpair_abba
    parameters {name pair_n1x2 kind n fingers 1 rows 2 sources split}
}
dict set primitives ring_ptap {
    proc guard_ring
    parameters {name ring_ptap kind ptap box {0 0 5 5}}
}
dict set primitives ring_nwell {
    proc guard_ring
    parameters {name ring_nwell kind nwell box {0 0 5 5}}
}
dict set primitives mirror_p14 {
    proc mirror_interdigitated
    parameters {name mirror_p14 kind p ratios {1 4} fingers 1}
}
dict set primitives res_ratio_21 {
    proc res_ratio
    parameters {name res_ratio_21 ratio {2 1} units 4}
}
dict set primitives res_ratio {
    proc res_ratio
    parameters {name res_ratio ratio {1 1} units 20}
}
dict set primitives res_ratio_par {
    proc res_ratio
    parameters {name res_ratio_par ratio {1 1} units 2 parallel 2
        ports {start_a OUTP start_b OUTN end_a VSS end_b VSS body VSS}}
}
dict set primitives mim_array {
    proc mim_array
    parameters {name mim_array rows 5 columns 8}
}
dict set primitives mim_single {
    proc mim_array
    parameters {name mim_single rows 1 columns 1}
}
dict set primitives row_p_diode {
    proc device_row
    parameters {name row_p_diode kind p fingers 4 ports {gate PG drain PG source VDD body VDD}}
}
dict set primitives row_p_well {
    proc device_row
    parameters {name row_p_well kind p fingers 8 rows 2 ports {gate PG drain NG source S2 body S2}}
}
dict set primitives row_n {
    proc device_row
    parameters {name row_n kind n fingers 6 rows 2 ports {gate NG drain X source VSS body VSS}}
}
dict set primitives row_n_source {
    proc device_row
    parameters {name row_n_source kind n fingers 4 rows 2 ports {gate G drain D source S body VSS}}
}
dict set primitives string_series {
    proc res_string
    parameters {name string_series segments 12 mode series rows 3 ports {start VDD end X body VSS}}
}
dict set primitives string_bridged {
    proc res_string
    parameters {name string_bridged segments 9 mode series rows 3 ports {start VDD end S2 body VSS}}
}
dict set primitives string_parallel {
    proc res_string
    parameters {name string_parallel segments 5 mode parallel ports {start T2A end T2B body VSS}}
}
dict set primitives string_parallel_rows {
    proc res_string
    parameters {name string_parallel_rows segments 6 mode parallel rows 2 ports {start T2A end T2B body VSS}}
}
