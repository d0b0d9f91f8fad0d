/* Cut-down kit Liberty for tests/compare.test */
library ("kit_cases") {
    time_unit : "1ps";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("case_seven") {
        area : 3.75;
        pin ("Y") {
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9");
                    index_2("0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9");
                    values("1");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("1");
                }
                related_pin : "A";
            }
        }
    }
    cell ("case_untimed") {
        area : 3.75;
        pin ("HI") {
            direction : "output";
        }
    }
    cell ("case_even") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_6_6") {
                    index_1("0.01, 0.02, 0.05, 0.12, 0.28, 0.65");
                    index_2("0.0005, 0.0013, 0.0035, 0.0095, 0.025, 0.068");
                    values("1");
                }
            }
        }
    }
    cell ("case_garbled") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.0x5, 1.5");
                    index_2("0.0005, 0.0095, 0.18");
                    values("1");
                }
            }
        }
    }
}
