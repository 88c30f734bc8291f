/*
 * Written by edgeaccess from its own ngspice runs of the kit netlist at ff_025C_1v80. model.json and
 * errors.md beside the sample give every figure with its run.
 *
 * Left out, because a table misses the kit's by a median past 25% (the reference is the kit's
 * sram_1rw1r_32_256_8_sky130_FF_1p8V_25C.lib, of the earlier layout sram_1rw1r_32_256_8_sky130 of the
 * same organisation): dout0 from clk0 on the falling edge (cell_rise +270%, rise_transition +15474%);
 * dout1 from clk1 on the falling edge (cell_rise +318%, rise_transition +22285%).
 *
 * dout0 and dout1 carry only the reset arc after the clock's rise, so a timing tool times read data by
 * the reset alone and can report a path from dout as met while the access, which follows the clock's
 * fall, arrives after the capture edge (tests/cases/wrapper_4ns.tcl).
 *
 * max_capacitance is 0 on dout0 and dout1: at the largest table slew the measured transition is over
 * the limit at every load, so every such net is reported as a violation.
 *
 * Left out, because the flop slice misses the path deck at the grid's centre by more than 4.25 ps, so
 * no setup or hold check is made for them: rise_constraint of setup_rising on addr0 from clk0 (+5.00
 * ps); rise_constraint of setup_rising on din0 from clk0 (+5.00 ps); rise_constraint of setup_rising
 * on wmask0 from clk0 (+5.00 ps); rise_constraint of setup_rising on addr1 from clk1 (+6.25 ps);
 * rise_constraint of setup_rising on csb1 from clk1 (+5.00 ps).
 */
library (sky130_sram_1kbyte_1rw1r_32x256_8__ff_025C_1v80) {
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
    operating_conditions (ff_025C_1v80) {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
    default_operating_conditions : ff_025C_1v80;
    voltage_map (VCCD1, 1.8);
    voltage_map (VSSD1, 0.0);

    lu_table_template (delay_template_4x6) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.00125, 0.005, 0.04, 0.16");
        index_2 ("0.0017225, 0.003445, 0.00689, 0.01378, 0.02067, 0.02756");
    }
    lu_table_template (constraint_template_4x4) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.00125, 0.005, 0.04, 0.16");
        index_2 ("0.00125, 0.005, 0.04, 0.16");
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
            max_transition : 0.16;
            capacitance : 0.00482439;
            rise_capacitance : 0.00482439;
            fall_capacitance : 0.00476514;
            memory_write () {
                address : addr0;
                clocked_on : clk0;
            }
            pin (din0[31:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.224225, 0.223725, 0.2156, 0.191975", \
                                "0.224475, 0.223975, 0.215975, 0.192475", \
                                "0.230725, 0.230225, 0.222225, 0.198475", \
                                "0.241725, 0.241225, 0.233225, 0.209725");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.172174, 0.171424, 0.162924, 0.140424", \
                                "0.172674, 0.171924, 0.163174, 0.140674", \
                                "0.178674, 0.177924, 0.169424, 0.146924", \
                                "0.189924, 0.189174, 0.180424, 0.157924");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.166815, -0.166065, -0.157315, -0.133565", \
                                "-0.167065, -0.166565, -0.157565, -0.134065", \
                                "-0.173315, -0.172565, -0.163815, -0.140315", \
                                "-0.184565, -0.183815, -0.175065, -0.151565");
                    }
                }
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
                        values ("1.41539, 1.44153, 1.48523, 1.55941, 1.62632, 1.68961", \
                                "1.4155, 1.44165, 1.48535, 1.55952, 1.62644, 1.68973", \
                                "1.41875, 1.4449, 1.48859, 1.56277, 1.62969, 1.69298", \
                                "1.43258, 1.45872, 1.50242, 1.5766, 1.64351, 1.7068");
                    }
                    fall_transition (delay_template_4x6) {
                        values ("0.149605, 0.179758, 0.239783, 0.348632, 0.446462, 0.54737", \
                                "0.149721, 0.179875, 0.239899, 0.348749, 0.446578, 0.547487", \
                                "0.149269, 0.179423, 0.239447, 0.348297, 0.446126, 0.547034", \
                                "0.149499, 0.179652, 0.239677, 0.348526, 0.446356, 0.547264");
                    }
                }
            }
        }
        bus (addr0) {
            bus_type : addr;
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00482532;
            rise_capacitance : 0.00482532;
            fall_capacitance : 0.00476517;
            pin (addr0[7:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.224225, 0.223725, 0.2156, 0.191975", \
                                "0.224475, 0.223975, 0.215975, 0.192475", \
                                "0.230725, 0.230225, 0.222225, 0.198475", \
                                "0.241725, 0.241225, 0.233225, 0.209725");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.172174, 0.171424, 0.162924, 0.140424", \
                                "0.172674, 0.171924, 0.163174, 0.140674", \
                                "0.178674, 0.177924, 0.169424, 0.146924", \
                                "0.189924, 0.189174, 0.180424, 0.157924");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.166815, -0.166065, -0.157315, -0.133565", \
                                "-0.167065, -0.166565, -0.157565, -0.134065", \
                                "-0.173315, -0.172565, -0.163815, -0.140315", \
                                "-0.184565, -0.183815, -0.175065, -0.151565");
                    }
                }
            }
        }
        bus (wmask0) {
            bus_type : wmask;
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00482591;
            rise_capacitance : 0.00482591;
            fall_capacitance : 0.00476518;
            pin (wmask0[3:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.224225, 0.223725, 0.2156, 0.191975", \
                                "0.224475, 0.223975, 0.215975, 0.192475", \
                                "0.230725, 0.230225, 0.222225, 0.198475", \
                                "0.241725, 0.241225, 0.233225, 0.209725");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.172174, 0.171424, 0.162924, 0.140424", \
                                "0.172674, 0.171924, 0.163174, 0.140674", \
                                "0.178674, 0.177924, 0.169424, 0.146924", \
                                "0.189924, 0.189174, 0.180424, 0.157924");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.166815, -0.166065, -0.157315, -0.133565", \
                                "-0.167065, -0.166565, -0.157565, -0.134065", \
                                "-0.173315, -0.172565, -0.163815, -0.140315", \
                                "-0.184565, -0.183815, -0.175065, -0.151565");
                    }
                }
            }
        }
        pin (csb0) {
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00480972;
            rise_capacitance : 0.00472528;
            fall_capacitance : 0.00480972;
            timing () {
                related_pin : "clk0";
                timing_type : hold_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("0.223657, 0.223407, 0.215407, 0.191657", \
                            "0.224157, 0.223657, 0.215657, 0.191907", \
                            "0.230157, 0.229907, 0.221907, 0.198157", \
                            "0.241282, 0.240907, 0.232907, 0.209157");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("0.171948, 0.171448, 0.162448, 0.139948", \
                            "0.172198, 0.171448, 0.162948, 0.140448", \
                            "0.178448, 0.177948, 0.168948, 0.146448", \
                            "0.189698, 0.188948, 0.180198, 0.157698");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : setup_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("-0.208936, -0.208436, -0.201311, -0.176436", \
                            "-0.209436, -0.208936, -0.201686, -0.176936", \
                            "-0.216186, -0.215686, -0.208436, -0.183686", \
                            "-0.228561, -0.227936, -0.220686, -0.195936");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("-0.166815, -0.166315, -0.157315, -0.133815", \
                            "-0.167315, -0.166565, -0.157815, -0.134065", \
                            "-0.173565, -0.172815, -0.164065, -0.140315", \
                            "-0.184565, -0.184065, -0.175065, -0.151565");
                }
            }
        }
        pin (web0) {
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00482557;
            rise_capacitance : 0.00482557;
            fall_capacitance : 0.00476517;
            timing () {
                related_pin : "clk0";
                timing_type : hold_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("0.223657, 0.223407, 0.215407, 0.191657", \
                            "0.224157, 0.223657, 0.215657, 0.191907", \
                            "0.230157, 0.229907, 0.221907, 0.198157", \
                            "0.241407, 0.240907, 0.232907, 0.209407");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("0.171948, 0.171448, 0.162448, 0.139948", \
                            "0.172198, 0.171448, 0.162948, 0.140448", \
                            "0.178448, 0.177948, 0.168948, 0.146448", \
                            "0.189698, 0.188948, 0.180198, 0.157698");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : setup_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("-0.208936, -0.208436, -0.201311, -0.176686", \
                            "-0.209436, -0.208936, -0.201686, -0.176936", \
                            "-0.216186, -0.215686, -0.208436, -0.183686", \
                            "-0.228561, -0.227936, -0.220686, -0.195936");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("-0.166815, -0.166315, -0.157315, -0.133815", \
                            "-0.167315, -0.166565, -0.157815, -0.134065", \
                            "-0.173565, -0.172815, -0.164065, -0.140315", \
                            "-0.184565, -0.184065, -0.175065, -0.151565");
                }
            }
        }
        pin (clk0) {
            direction : input;
            clock : true;
            max_transition : 0.16;
            capacitance : 0.00192089;
            rise_capacitance : 0.00190264;
            fall_capacitance : 0.00192089;
            timing () {
                related_pin : "clk0";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.781");
                }
                fall_constraint (scalar) {
                    values ("2.389");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : minimum_period;
                rise_constraint (scalar) {
                    values ("3.286");
                }
                fall_constraint (scalar) {
                    values ("3.286");
                }
            }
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
                        values ("1.39102, 1.41727, 1.46113, 1.53554, 1.60273, 1.66635", \
                                "1.39143, 1.41768, 1.46154, 1.53595, 1.60314, 1.66676", \
                                "1.39355, 1.4198, 1.46366, 1.53807, 1.60526, 1.66888", \
                                "1.40794, 1.43418, 1.47804, 1.55246, 1.61964, 1.68326");
                    }
                    fall_transition (delay_template_4x6) {
                        values ("0.151456, 0.182778, 0.242121, 0.353923, 0.454562, 0.554207", \
                                "0.151463, 0.182786, 0.242128, 0.35393, 0.45457, 0.554215", \
                                "0.15142, 0.182742, 0.242085, 0.353887, 0.454526, 0.554171", \
                                "0.151446, 0.182769, 0.242111, 0.353913, 0.454553, 0.554198");
                    }
                }
            }
        }
        bus (addr1) {
            bus_type : addr;
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00481937;
            rise_capacitance : 0.00481937;
            fall_capacitance : 0.00476498;
            pin (addr1[7:0]) {
                timing () {
                    related_pin : "clk1";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.183508, 0.183258, 0.176258, 0.151008", \
                                "0.183758, 0.183508, 0.176508, 0.151508", \
                                "0.190008, 0.189508, 0.182758, 0.157508", \
                                "0.201008, 0.200758, 0.193758, 0.168758");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.154174, 0.153424, 0.144424, 0.119674", \
                                "0.154424, 0.153674, 0.144674, 0.120174", \
                                "0.160424, 0.159924, 0.150674, 0.126424", \
                                "0.171674, 0.170924, 0.161924, 0.137424");
                    }
                }
                timing () {
                    related_pin : "clk1";
                    timing_type : setup_rising;
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.148498, -0.147748, -0.138748, -0.113998", \
                                "-0.148748, -0.147998, -0.138998, -0.114248", \
                                "-0.154998, -0.154248, -0.145248, -0.120498", \
                                "-0.166248, -0.165748, -0.156498, -0.131748");
                    }
                }
            }
        }
        pin (csb1) {
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00480359;
            rise_capacitance : 0.00472553;
            fall_capacitance : 0.00480359;
            timing () {
                related_pin : "clk1";
                timing_type : hold_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("0.182874, 0.182624, 0.175624, 0.150624", \
                            "0.183374, 0.182874, 0.176124, 0.150874", \
                            "0.189374, 0.189124, 0.182124, 0.157124", \
                            "0.200624, 0.200374, 0.193374, 0.168124");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("0.15354, 0.15279, 0.14379, 0.11904", \
                            "0.15379, 0.15304, 0.14404, 0.11954", \
                            "0.16004, 0.15929, 0.15029, 0.12579", \
                            "0.17104, 0.17029, 0.16129, 0.13679");
                }
            }
            timing () {
                related_pin : "clk1";
                timing_type : setup_rising;
                fall_constraint (constraint_template_4x4) {
                    values ("-0.148883, -0.148133, -0.139133, -0.114383", \
                            "-0.149133, -0.148633, -0.139383, -0.114633", \
                            "-0.155383, -0.154633, -0.145633, -0.120883", \
                            "-0.166633, -0.165883, -0.157008, -0.132133");
                }
            }
        }
        pin (clk1) {
            direction : input;
            clock : true;
            max_transition : 0.16;
            capacitance : 0.00192088;
            rise_capacitance : 0.00190264;
            fall_capacitance : 0.00192088;
            timing () {
                related_pin : "clk1";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.781");
                }
                fall_constraint (scalar) {
                    values ("2.511");
                }
            }
            timing () {
                related_pin : "clk1";
                timing_type : minimum_period;
                rise_constraint (scalar) {
                    values ("3.292");
                }
                fall_constraint (scalar) {
                    values ("3.292");
                }
            }
        }
    }
}
