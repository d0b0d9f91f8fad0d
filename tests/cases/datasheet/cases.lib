/* Made-up library for tests/datasheet.test, see README.md */
library ("cases") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_3_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("volts_3") {
        variable_1 : "input_voltage";
        index_1("1, 2, 3");
    }
    cell ("case_inv") {
        cell_leakage_power : 1.5000000000;
        area : 1.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            capacitance : 0.0021000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                rise_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0070, 0.0070, 0.0070", \
                        "0.0070, 0.0070, 0.0070", \
                        "0.0070, 0.0070, 0.0070");
                }
                fall_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("-0.0020, -0.0020, -0.0020", \
                        "-0.0020, -0.0020, -0.0020", \
                        "-0.0020, -0.0020, -0.0020");
                }
                related_pin : "A";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.10, 0.12, 0.16", \
                        "0.14, 0.17, 0.23", \
                        "0.20, 0.25, 0.35");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.08, 0.10, 0.13", \
                        "0.11, 0.13, 0.17", \
                        "0.16, 0.19, 0.26");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("case_order") {
        cell_leakage_power : 1.5000000000;
        area : 1.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            internal_power () {
                rise_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0071, 0.0071, 0.0071", \
                        "0.0071, 0.0071, 0.0071", \
                        "0.0071, 0.0071, 0.0071");
                }
                fall_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0031, 0.0031, 0.0031", \
                        "0.0031, 0.0031, 0.0031", \
                        "0.0031, 0.0031, 0.0031");
                }
                related_pin : "A";
            }
            internal_power () {
                rise_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0082, 0.0082, 0.0082", \
                        "0.0082, 0.0082, 0.0082", \
                        "0.0082, 0.0082, 0.0082");
                }
                fall_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0042, 0.0042, 0.0042", \
                        "0.0042, 0.0042, 0.0042", \
                        "0.0042, 0.0042, 0.0042");
                }
                related_pin : "B";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.30, 0.30, 0.30", \
                        "0.30, 0.30, 0.30", \
                        "0.30, 0.30, 0.30");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.10, 0.10, 0.10", \
                        "0.10, 0.10, 0.10", \
                        "0.10, 0.10, 0.10");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.051, 0.051, 0.051", \
                        "0.051, 0.051, 0.051", \
                        "0.051, 0.051, 0.051");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.041, 0.041, 0.041", \
                        "0.041, 0.041, 0.041", \
                        "0.041, 0.041, 0.041");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.20, 0.20, 0.20", \
                        "0.20, 0.20, 0.20", \
                        "0.20, 0.20, 0.20");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.40, 0.40, 0.40", \
                        "0.40, 0.40, 0.40", \
                        "0.40, 0.40, 0.40");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.062, 0.062, 0.062", \
                        "0.062, 0.062, 0.062", \
                        "0.062, 0.062, 0.062");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.052, 0.052, 0.052", \
                        "0.052, 0.052, 0.052", \
                        "0.052, 0.052, 0.052");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("case_order_swapped") {
        cell_leakage_power : 1.5000000000;
        area : 1.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            internal_power () {
                rise_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0082, 0.0082, 0.0082", \
                        "0.0082, 0.0082, 0.0082", \
                        "0.0082, 0.0082, 0.0082");
                }
                fall_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0042, 0.0042, 0.0042", \
                        "0.0042, 0.0042, 0.0042", \
                        "0.0042, 0.0042, 0.0042");
                }
                related_pin : "B";
            }
            internal_power () {
                rise_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0071, 0.0071, 0.0071", \
                        "0.0071, 0.0071, 0.0071", \
                        "0.0071, 0.0071, 0.0071");
                }
                fall_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0031, 0.0031, 0.0031", \
                        "0.0031, 0.0031, 0.0031", \
                        "0.0031, 0.0031, 0.0031");
                }
                related_pin : "A";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.20, 0.20, 0.20", \
                        "0.20, 0.20, 0.20", \
                        "0.20, 0.20, 0.20");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.40, 0.40, 0.40", \
                        "0.40, 0.40, 0.40", \
                        "0.40, 0.40, 0.40");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.062, 0.062, 0.062", \
                        "0.062, 0.062, 0.062", \
                        "0.062, 0.062, 0.062");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.052, 0.052, 0.052", \
                        "0.052, 0.052, 0.052", \
                        "0.052, 0.052, 0.052");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.30, 0.30, 0.30", \
                        "0.30, 0.30, 0.30", \
                        "0.30, 0.30, 0.30");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.10, 0.10, 0.10", \
                        "0.10, 0.10, 0.10", \
                        "0.10, 0.10, 0.10");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.051, 0.051, 0.051", \
                        "0.051, 0.051, 0.051", \
                        "0.051, 0.051, 0.051");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.041, 0.041, 0.041", \
                        "0.041, 0.041, 0.041", \
                        "0.041, 0.041, 0.041");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("case_garbled") {
        cell_leakage_power : 1.5000000000;
        area : 1.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                rise_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0070, 0.0070, 0.0070", \
                        "0.0070, 0.0070, 0.0070", \
                        "0.0070, 0.0070, 0.0070");
                }
                fall_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("-0.0020, -0.0020, -0.0020", \
                        "-0.0020, -0.0020, -0.0020", \
                        "-0.0020, -0.0020, -0.0020");
                }
                related_pin : "A";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.10, 0.12, 0.16", \
                        "0.14, 0.17", \
                        "0.20, 0.25, 0.35");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.08, 0.10, 0.13", \
                        "0.11, 0.13, 0.17", \
                        "0.16, 0.19, 0.26");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("case_no_power") {
        cell_leakage_power : 1.5000000000;
        area : 1.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.10, 0.12, 0.16", \
                        "0.14, 0.17, 0.23", \
                        "0.20, 0.25, 0.35");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.08, 0.10, 0.13", \
                        "0.11, 0.13, 0.17", \
                        "0.16, 0.19, 0.26");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("case_leak_mean") {
        area : 1.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        leakage_power () {
            value : 1.0000000000;
            when : "A";
        }
        leakage_power () {
            value : 4.0000000000;
            when : "!A";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                rise_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0070, 0.0070, 0.0070", \
                        "0.0070, 0.0070, 0.0070", \
                        "0.0070, 0.0070, 0.0070");
                }
                fall_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("-0.0020, -0.0020, -0.0020", \
                        "-0.0020, -0.0020, -0.0020", \
                        "-0.0020, -0.0020, -0.0020");
                }
                related_pin : "A";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.10, 0.12, 0.16", \
                        "0.14, 0.17, 0.23", \
                        "0.20, 0.25, 0.35");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.08, 0.10, 0.13", \
                        "0.11, 0.13, 0.17", \
                        "0.16, 0.19, 0.26");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("case_load_first") {
        cell_leakage_power : 1.5000000000;
        area : 1.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                rise_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.0070, 0.0070, 0.0070", \
                        "0.0070, 0.0070, 0.0070", \
                        "0.0070, 0.0070, 0.0070");
                }
                fall_power ("power_3_3") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("-0.0020, -0.0020, -0.0020", \
                        "-0.0020, -0.0020, -0.0020", \
                        "-0.0020, -0.0020, -0.0020");
                }
                related_pin : "A";
            }
            timing () {
                cell_rise ("load_first") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.10, 0.12, 0.16", \
                        "0.14, 0.17, 0.23", \
                        "0.20, 0.25, 0.35");
                }
                cell_fall ("load_first") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.08, 0.10, 0.13", \
                        "0.11, 0.13, 0.17", \
                        "0.16, 0.19, 0.26");
                }
                rise_transition ("load_first") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050", \
                        "0.050, 0.050, 0.050");
                }
                fall_transition ("load_first") {
                    index_1("0.1000, 0.2000, 0.4000");
                    index_2("0.0010, 0.0020, 0.0040");
                    values("0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040", \
                        "0.040, 0.040, 0.040");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("case_flop") {
        cell_leakage_power : 2.0000000000;
        area : 4.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1("0.1, 0.2, 0.4");
                    values("0.10, 0.14, 0.30");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.1, 0.2, 0.4");
                    values("0.10, 0.14, 0.30", "0.1, 0.1, 0.1");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("volts_3") {
                    index_1("0.1, 0.2, 0.4");
                    values("0.10, 0.14, 0.30");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0015000000;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.1, 0.2, 0.4");
                    values("0.05, 0.07, 0.11", \
                        "0.03, 0.05, 0.09", \
                        "0.01, 0.02, 0.06");
                }
            }
        }
    }
    cell ("case_flop_gated") {
        cell_leakage_power : 2.0000000000;
        area : 4.0;
        ff ("IQ","IQ_N") {
            clocked_on : "(CLK&EN)";
            next_state : "D";
        }
    }
}
