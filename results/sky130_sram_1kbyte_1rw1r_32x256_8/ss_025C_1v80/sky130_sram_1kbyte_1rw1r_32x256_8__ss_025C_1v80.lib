/*
 * Written by edgeaccess from its own ngspice runs of the kit netlist at ss_025C_1v80. model.json and
 * errors.md beside the sample give every figure with its run.
 *
 * Left out, because a table misses the kit's by a median past 25% (the reference is the kit's
 * sram_1rw1r_32_256_8_sky130_SS_1p8V_25C.lib, of the earlier layout sram_1rw1r_32_256_8_sky130 of the
 * same organisation): dout0 from clk0 on the falling edge (cell_rise +453%, rise_transition +30568%);
 * dout1 from clk1 on the falling edge (cell_rise +519%, rise_transition +27265%).
 *
 * dout0 and dout1 carry only the reset arc after the clock's rise, so a timing tool times read data by
 * the reset alone and can report a path from dout as met while the access, which follows the clock's
 * fall, arrives after the capture edge (tests/cases/wrapper_4ns.tcl).
 *
 * max_capacitance is 0 on dout0 and dout1: at the largest table slew the measured transition is over
 * the limit at every load, so every such net is reported as a violation.
 *
 * ss_025C_1v80 has no constraints.json, so the library states no setup or hold and no max_transition
 * on the inputs, and a timing tool checks none.
 *
 * ss_025C_1v80 has no period.json, so the library states no minimum_period or min_pulse_width, and a
 * timing tool checks neither the clock period nor the pulse widths.
 */
library (sky130_sram_1kbyte_1rw1r_32x256_8__ss_025C_1v80) {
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
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions (ss_025C_1v80) {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
    default_operating_conditions : ss_025C_1v80;
    voltage_map (VCCD1, 1.8);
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
            capacitance : 0.00456969;
            rise_capacitance : 0.00456221;
            fall_capacitance : 0.00456969;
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
                        values ("2.97515, 3.0489, 3.17045, 3.37041, 3.5448, 3.70568", \
                                "2.97577, 3.04952, 3.17106, 3.37102, 3.54542, 3.70629", \
                                "2.98509, 3.05884, 3.18038, 3.38034, 3.55474, 3.71561", \
                                "3.02109, 3.09484, 3.21638, 3.41634, 3.59074, 3.75161");
                    }
                    fall_transition (delay_template_4x6) {
                        values ("0.494286, 0.567922, 0.707076, 0.961076, 1.20008, 1.4317", \
                                "0.494273, 0.567908, 0.707062, 0.961063, 1.20006, 1.43169", \
                                "0.49448, 0.568115, 0.70727, 0.96127, 1.20027, 1.4319", \
                                "0.494464, 0.5681, 0.707254, 0.961254, 1.20026, 1.43188");
                    }
                }
            }
        }
        bus (addr0) {
            bus_type : addr;
            direction : input;
            capacitance : 0.00456969;
            rise_capacitance : 0.00456304;
            fall_capacitance : 0.00456969;
        }
        bus (wmask0) {
            bus_type : wmask;
            direction : input;
            capacitance : 0.00456969;
            rise_capacitance : 0.00456356;
            fall_capacitance : 0.00456969;
        }
        pin (csb0) {
            direction : input;
            capacitance : 0.00460149;
            rise_capacitance : 0.00453953;
            fall_capacitance : 0.00460149;
        }
        pin (web0) {
            direction : input;
            capacitance : 0.00456969;
            rise_capacitance : 0.0045632;
            fall_capacitance : 0.00456969;
        }
        pin (clk0) {
            direction : input;
            clock : true;
            capacitance : 0.00175707;
            rise_capacitance : 0.00174947;
            fall_capacitance : 0.00175707;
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
                        values ("2.91094, 2.98366, 3.10289, 3.29799, 3.46783, 3.62479", \
                                "2.91158, 2.9843, 3.10353, 3.29864, 3.46847, 3.62543", \
                                "2.92195, 2.99467, 3.1139, 3.309, 3.47884, 3.6358", \
                                "2.95809, 3.03081, 3.15004, 3.34514, 3.51498, 3.67194");
                    }
                    fall_transition (delay_template_4x6) {
                        values ("0.454251, 0.528355, 0.666577, 0.917611, 1.15163, 1.37653", \
                                "0.45424, 0.528345, 0.666567, 0.9176, 1.15162, 1.37652", \
                                "0.454336, 0.528441, 0.666663, 0.917696, 1.15172, 1.37661", \
                                "0.454282, 0.528387, 0.666608, 0.917642, 1.15167, 1.37656");
                    }
                }
            }
        }
        bus (addr1) {
            bus_type : addr;
            direction : input;
            capacitance : 0.00456969;
            rise_capacitance : 0.00456312;
            fall_capacitance : 0.00456969;
        }
        pin (csb1) {
            direction : input;
            capacitance : 0.00459351;
            rise_capacitance : 0.00453942;
            fall_capacitance : 0.00459351;
        }
        pin (clk1) {
            direction : input;
            clock : true;
            capacitance : 0.00175707;
            rise_capacitance : 0.00174947;
            fall_capacitance : 0.00175707;
        }
    }
}
