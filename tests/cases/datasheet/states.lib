/* ==============================================================================
   states.lib : A to X fall tables split by side state, for the feedback choice
   ============================================================================== */
library ("states") {
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("allowed_fast") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "!B&C";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
            timing () {
                related_pin : "A";
                when : "B&!C";
                cell_fall ("delay_2x2") { values ("0.400, 0.400", "0.400, 0.400"); }
            }
        }
    }
    cell ("allowed_slow") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "!B&C";
                cell_fall ("delay_2x2") { values ("0.400, 0.400", "0.400, 0.400"); }
            }
            timing () {
                related_pin : "A";
                when : "B&!C";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
        }
    }
    cell ("two_allowed_first") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "!B&C";
                cell_fall ("delay_2x2") { values ("0.350, 0.350", "0.350, 0.350"); }
            }
            timing () {
                related_pin : "A";
                when : "B&C";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
            timing () {
                related_pin : "A";
                when : "B&!C";
                cell_fall ("delay_2x2") { values ("0.500, 0.500", "0.500, 0.500"); }
            }
        }
    }
    cell ("two_allowed_last") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "!B&C";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
            timing () {
                related_pin : "A";
                when : "B&C";
                cell_fall ("delay_2x2") { values ("0.350, 0.350", "0.350, 0.350"); }
            }
            timing () {
                related_pin : "A";
                when : "B&!C";
                cell_fall ("delay_2x2") { values ("0.500, 0.500", "0.500, 0.500"); }
            }
        }
    }
    cell ("no_condition") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("delay_2x2") { values ("0.370, 0.370", "0.370, 0.370"); }
            }
        }
    }
    cell ("bare_beside_when") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("delay_2x2") { values ("0.370, 0.370", "0.370, 0.370"); }
            }
            timing () {
                related_pin : "A";
                when : "!B&C";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
        }
    }
    cell ("mixed_when") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "C | B";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
        }
    }
    cell ("forbidden_only") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "B&!C";
                cell_fall ("delay_2x2") { values ("0.400, 0.400", "0.400, 0.400"); }
            }
        }
    }
    cell ("never_true") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "B&!B";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
        }
    }
    cell ("doubled_and") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "!B&&C";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
        }
    }
    cell ("open_bracket") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "(!B&C";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
        }
    }
    cell ("unknown_pin") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "!B&D";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
        }
    }
    cell ("star_and") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "!B*C";
                cell_fall ("delay_2x2") { values ("0.300, 0.300", "0.300, 0.300"); }
            }
        }
    }
}
