/* ==============================================================================
   two_arcs.lib : A to Z delays split over two when groups, in both orders
   ============================================================================== */
library ("two_arcs") {
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("slow_first") {
        pin ("Z") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("delay_2x2") { values ("0.100, 0.200", "0.300, 0.400"); }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("delay_2x2") { values ("0.100, 0.200", "0.300, 0.300"); }
                cell_fall ("delay_2x2") { values ("0.050, 0.060", "0.070, 0.080"); }
            }
        }
    }
    cell ("slow_last") {
        pin ("Z") {
            direction : "output";
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("delay_2x2") { values ("0.100, 0.200", "0.300, 0.300"); }
                cell_fall ("delay_2x2") { values ("0.050, 0.060", "0.070, 0.080"); }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("delay_2x2") { values ("0.100, 0.200", "0.300, 0.400"); }
            }
        }
    }
}
