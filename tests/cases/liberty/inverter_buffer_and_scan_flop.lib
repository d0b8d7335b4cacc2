/* An inverter, a buffer, an AND and a scan flip-flop with asynchronous reset, in units of 100 ps and 10 fF */
library ("inverter_buffer_and_scan_flop") {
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

    cell ("small_inv") {
        area : 2.5;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.2;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                cell_fall ("scalar") {
                    values("0.4");
                }
                cell_rise ("scalar") {
                    values("0.5");
                }
                fall_transition ("scalar") {
                    values("0.3");
                }
                rise_transition ("scalar") {
                    values("0.3");
                }
            }
        }
    }

    cell ("small_buf") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.2;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                cell_fall ("scalar") {
                    values("0.4");
                }
                cell_rise ("scalar") {
                    values("0.5");
                }
                fall_transition ("scalar") {
                    values("0.3");
                }
                rise_transition ("scalar") {
                    values("0.3");
                }
            }
        }
    }

    cell ("small_and2") {
        area : 6.25;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.2;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            capacitance : 0.2;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                cell_fall ("scalar") {
                    values("0.4");
                }
                cell_rise ("scalar") {
                    values("0.5");
                }
                fall_transition ("scalar") {
                    values("0.3");
                }
                rise_transition ("scalar") {
                    values("0.3");
                }
            }
            timing () {
                related_pin : "B";
                cell_fall ("scalar") {
                    values("0.4");
                }
                cell_rise ("scalar") {
                    values("0.5");
                }
                fall_transition ("scalar") {
                    values("0.3");
                }
                rise_transition ("scalar") {
                    values("0.3");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__sdfrtp_4") {
        area : 30.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            capacitance : 0.2;
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            capacitance : 0.2;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RESET_B") {
            capacitance : 0.2;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SCD") {
            capacitance : 0.2;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SCE") {
            capacitance : 0.2;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_fall ("scalar") {
                    values("0.4");
                }
                cell_rise ("scalar") {
                    values("0.5");
                }
                fall_transition ("scalar") {
                    values("0.3");
                }
                rise_transition ("scalar") {
                    values("0.3");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("scalar") {
                    values("0.4");
                }
                cell_rise ("scalar") {
                    values("0.5");
                }
                fall_transition ("scalar") {
                    values("0.3");
                }
                rise_transition ("scalar") {
                    values("0.3");
                }
            }
        }
    }
}
