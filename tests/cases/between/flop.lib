/* Case for tests/between.test: a flop named tgff_1 with 2 by 2 setup and hold tables of made-up values */
library ("between_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("tgff_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.1000000000, 0.4000000000");
                    values("0.0300000000, 0.0600000000", \
                        "0.0500000000, 0.0900000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.1000000000, 0.4000000000");
                    values("0.0100000000, 0.0400000000", \
                        "0.0200000000, 0.0800000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.1000000000, 0.4000000000");
                    values("-0.0100000000, -0.0200000000", \
                        "0.0100000000, 0.0000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.1000000000, 0.4000000000");
                    values("0.0200000000, 0.0100000000", \
                        "0.0400000000, 0.0300000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
