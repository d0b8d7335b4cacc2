/* Two cells in units of 100 ps and 10 fF */
library ("small") {
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "100ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(10, "ff");
    default_max_transition : 15.0;
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("waveform") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("waveform") {
        index_1("0.1, 15.0");
        index_2("0.0, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.125", \
            "0.0, 18.75");
    }
    voltage_map("VGND", 0.0);
    voltage_map("VPWR", 1.8);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    cell ("small_nand2") {
        area : 3.75;
        cell_footprint : "nand2";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_3_2") {
                    index_1("0.1, 0.4, 1.6");
                    index_2("0.05, 0.5");
                    values("0.21, 0.52", \
                        "0.33, 0.64", \
                        "0.65, 0.96");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.1, 0.4, 1.6");
                    index_2("0.05, 0.5");
                    values("0.31, 0.72", "0.43, 0.84", "0.75, 1.16");
                }
                fall_transition ("del_1_3_2") {
                    index_1("0.1, 0.4, 1.6");
                    index_2("0.05, 0.5");
                    values("0.11, 0.42", "0.13, 0.44", "0.25, 0.56");
                }
                rise_transition ("del_1_3_2") {
                    index_1("0.1, 0.4, 1.6");
                    index_2("0.05, 0.5");
                    values("0.12, 0.43", "0.14, 0.45", "0.26, 0.57");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                // the grid of this arc comes from its template
                cell_fall ("del_1_3_2") {
                    values("0.2, 0.5", "0.3, 0.6", "0.6, 0.9");
                }
                fall_transition ("scalar") {
                    values("0.0");
                }
            }
        }
    }

    cell ("small_dff") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.1, 1.0");
                    index_2("0.1, 1.0");
                    values("0.5, 0.6", "0.7, 0.8");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                rise_transition ("del_1_3_2") {
                    index_1("0.2, 0.4, 1.6");
                    index_2("0.05, 0.5");
                    values("0.12, 0.43", "0.14, 0.45", "0.26, 0.57");
                }
            }
        }
    }
}
