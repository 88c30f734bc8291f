/*
 * Written by edgeaccess from its own ngspice runs of the kit netlist at tt_025C_1v70. model.json and
 * errors.md beside the sample give every figure with its run.
 *
 * Left out, because a table misses the kit's by a median past 25% (the reference is the kit's
 * sram_1rw1r_32_256_8_sky130_TT_1p7V_25C.lib, of the earlier layout sram_1rw1r_32_256_8_sky130 of the
 * same organisation): dout0 from clk0 on the falling edge (cell_rise +383%, rise_transition +28748%);
 * dout1 from clk1 on the falling edge (cell_rise +415%, rise_transition +26275%).
 *
 * dout0 and dout1 carry only the reset arc after the clock's rise, so a timing tool times read data by
 * the reset alone and can report a path from dout as met while the access, which follows the clock's
 * fall, arrives after the capture edge (tests/cases/wrapper_4ns.tcl).
 *
 * max_capacitance is 0 on dout0 and dout1: at the largest table slew the measured transition is over
 * the limit at every load, so every such net is reported as a violation.
 *
 * tt_025C_1v70 has no constraints.json, so the library states no setup or hold and no max_transition
 * on the inputs, and a timing tool checks none.
 *
 * tt_025C_1v70 has no period.json, so the library states no minimum_period or min_pulse_width, and a
 * timing tool checks neither the clock period nor the pulse widths.
 *
 * tt_025C_1v70 has no capacitance.json, so the library states no input capacitance, and a timing tool
 * takes every input as no load on its net.
 *
 * tt_025C_1v70 has no fullread.json, so the calculator behind the library is not held to reads of the
 * whole macro.
 */
library (sky130_sram_1kbyte_1rw1r_32x256_8__tt_025C_1v70) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    resistance_unit : "1kohm";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1mW";
    capacitive_load_unit (1, pF);

    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 90.0;
    default_max_transition : 0.5;

    nom_process : 1.0;
    nom_voltage : 1.7;
    nom_temperature : 25.0;
    operating_conditions (tt_025C_1v70) {
        process : 1.0;
        voltage : 1.7;
        temperature : 25.0;
    }
    default_operating_conditions : tt_025C_1v70;
    voltage_map (VCCD1, 1.7);
    voltage_map (VSSD1, 0.0);

    lu_table_template (delay_template_4x6) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.00125, 0.005, 0.04, 0.16");
        index_2 ("0.0017225, 0.003445, 0.00689, 0.01378, 0.02067, 0.02756");
    }

    type (data) {
        base_type : array;
        data_type : bit;
        bit_width : 32;
        bit_from : 31;
        bit_to : 0;
    }
    type (addr) {
        base_type : array;
        data_type : bit;
        bit_width : 8;
        bit_from : 7;
        bit_to : 0;
    }
    type (wmask) {
        base_type : array;
        data_type : bit;
        bit_width : 4;
        bit_from : 3;
        bit_to : 0;
    }

    cell (sky130_sram_1kbyte_1rw1r_32x256_8) {
        memory () {
            type : ram;
            address_width : 8;
            word_width : 32;
        }
        interface_timing : true;
        dont_use : true;
        map_only : true;
        dont_touch : true;
        area : 190712.55;
        pg_pin (vccd1) {
            voltage_name : VCCD1;
            pg_type : primary_power;
        }
        pg_pin (vssd1) {
            voltage_name : VSSD1;
            pg_type : primary_ground;
        }
        bus (din0) {
            bus_type : data;
            direction : input;
            memory_write () {
                address : addr0;
                clocked_on : clk0;
            }
        }
        bus (dout0) {
            bus_type : data;
            direction : output;
            max_capacitance : 0;
            memory_read () {
                address : addr0;
            }
            pin (dout0[31:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : rising_edge;
                    timing_sense : negative_unate;
                    cell_fall (delay_template_4x6) {
                        values ("2.60104, 2.66852, 2.7807, 2.96536, 3.12596, 3.27364", \
                                "2.60156, 2.66904, 2.78122, 2.96588, 3.12648, 3.27416", \
                                "2.60755, 2.67503, 2.78721, 2.97187, 3.13247, 3.28015", \
                                "2.63514, 2.70262, 2.81481, 2.99947, 3.16007, 3.30775");
                    }
                    fall_transition (delay_template_4x6) {
                        values ("0.489895, 0.553804, 0.682306, 0.920601, 1.14436, 1.36", \
                                "0.489876, 0.553785, 0.682287, 0.920582, 1.14434, 1.35998", \
                                "0.489922, 0.55383, 0.682332, 0.920627, 1.14438, 1.36003", \
                                "0.489725, 0.553634, 0.682136, 0.920431, 1.14419, 1.35983");
                    }
                }
            }
        }
        bus (addr0) {
            bus_type : addr;
            direction : input;
        }
        bus (wmask0) {
            bus_type : wmask;
            direction : input;
        }
        pin (csb0) {
            direction : input;
        }
        pin (web0) {
            direction : input;
        }
        pin (clk0) {
            direction : input;
            clock : true;
        }
        bus (dout1) {
            bus_type : data;
            direction : output;
            max_capacitance : 0;
            memory_read () {
                address : addr1;
            }
            pin (dout1[31:0]) {
                timing () {
                    related_pin : "clk1";
                    timing_type : rising_edge;
                    timing_sense : negative_unate;
                    cell_fall (delay_template_4x6) {
                        values ("2.55694, 2.62317, 2.73265, 2.91232, 3.06848, 3.21241", \
                                "2.55753, 2.62377, 2.73325, 2.91292, 3.06908, 3.21301", \
                                "2.56357, 2.6298, 2.73929, 2.91895, 3.07511, 3.21905", \
                                "2.59163, 2.65787, 2.76735, 2.94702, 3.10318, 3.24711");
                    }
                    fall_transition (delay_template_4x6) {
                        values ("0.440906, 0.50782, 0.636821, 0.874151, 1.09509, 1.30611", \
                                "0.440908, 0.507823, 0.636823, 0.874153, 1.0951, 1.30611", \
                                "0.441017, 0.507932, 0.636933, 0.874262, 1.0952, 1.30622", \
                                "0.440888, 0.507803, 0.636803, 0.874133, 1.09508, 1.30609");
                    }
                }
            }
        }
        bus (addr1) {
            bus_type : addr;
            direction : input;
        }
        pin (csb1) {
            direction : input;
        }
        pin (clk1) {
            direction : input;
            clock : true;
        }
    }
}
