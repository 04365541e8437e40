library ("verilog_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.10");
        index_2("0.0005, 0.005, 0.02");
    }
    lu_table_template ("delay_turned") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.0005, 0.005, 0.02");
        index_2("0.01, 0.10");
    }
    cell ("edra_inv_1") {
        area : 4.7952;
        cell_leakage_power : 0.258;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.010, 0.040, 0.140", \
                           "0.030, 0.060, 0.160");
                }
                rise_transition ("delay_2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.010, 0.050, 0.150", \
                           "0.040, 0.070, 0.170");
                }
                fall_transition ("delay_2x3") {
                    index_1("0.01, 0.10");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.008, 0.030, 0.100", \
                           "0.030, 0.050, 0.120");
                }
                cell_fall ("delay_turned") {
                    index_1("0.0005, 0.005, 0.02");
                    index_2("0.01, 0.10");
                    values("0.008, 0.020", \
                           "0.030, 0.042", \
                           "0.100, 0.112");
                }
            }
        }
    }
}
