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
            capacitance : 0.00456969;
            rise_capacitance : 0.00456221;
            fall_capacitance : 0.00456969;
            memory_write () {
                address : addr0;
                clocked_on : clk0;
            }
            pin (din0[31:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.287134, 0.286759, 0.277134, 0.249509", \
                                "0.287634, 0.287134, 0.277634, 0.250134", \
                                "0.297134, 0.296634, 0.287134, 0.259384", \
                                "0.332509, 0.332134, 0.322384, 0.294759");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.222479, 0.221729, 0.210729, 0.178979", \
                                "0.222979, 0.222229, 0.211229, 0.179479", \
                                "0.232479, 0.231729, 0.220479, 0.188979", \
                                "0.267854, 0.267229, 0.255979, 0.224479");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("-0.257471, -0.257471, -0.249346, -0.222221", \
                                "-0.258096, -0.257971, -0.249971, -0.222721", \
                                "-0.268596, -0.268471, -0.260471, -0.233346", \
                                "-0.307971, -0.307971, -0.299971, -0.272721");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.214898, -0.214148, -0.202898, -0.170398", \
                                "-0.215398, -0.214648, -0.203398, -0.170898", \
                                "-0.224898, -0.224148, -0.212898, -0.180398", \
                                "-0.260648, -0.259898, -0.248648, -0.215898");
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
            max_transition : 0.16;
            capacitance : 0.00456969;
            rise_capacitance : 0.00456304;
            fall_capacitance : 0.00456969;
            pin (addr0[7:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.287134, 0.286759, 0.277134, 0.249509", \
                                "0.287634, 0.287134, 0.277634, 0.250134", \
                                "0.297134, 0.296634, 0.287134, 0.259384", \
                                "0.332509, 0.332134, 0.322384, 0.294759");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.222479, 0.221729, 0.210729, 0.178979", \
                                "0.222979, 0.222229, 0.211229, 0.179479", \
                                "0.232479, 0.231729, 0.220479, 0.188979", \
                                "0.267854, 0.267229, 0.255979, 0.224479");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("-0.257471, -0.257471, -0.249346, -0.222221", \
                                "-0.258096, -0.257971, -0.249971, -0.222721", \
                                "-0.268596, -0.268471, -0.260471, -0.233346", \
                                "-0.307971, -0.307971, -0.299971, -0.272721");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.214898, -0.214148, -0.202898, -0.170398", \
                                "-0.215398, -0.214648, -0.203398, -0.170898", \
                                "-0.224898, -0.224148, -0.212898, -0.180398", \
                                "-0.260648, -0.259898, -0.248648, -0.215898");
                    }
                }
            }
        }
        bus (wmask0) {
            bus_type : wmask;
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00456969;
            rise_capacitance : 0.00456356;
            fall_capacitance : 0.00456969;
            pin (wmask0[3:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.287134, 0.286759, 0.277134, 0.249509", \
                                "0.287634, 0.287134, 0.277634, 0.250134", \
                                "0.297134, 0.296634, 0.287134, 0.259384", \
                                "0.332509, 0.332134, 0.322384, 0.294759");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.222479, 0.221729, 0.210729, 0.178979", \
                                "0.222979, 0.222229, 0.211229, 0.179479", \
                                "0.232479, 0.231729, 0.220479, 0.188979", \
                                "0.267854, 0.267229, 0.255979, 0.224479");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("-0.257471, -0.257471, -0.249346, -0.222221", \
                                "-0.258096, -0.257971, -0.249971, -0.222721", \
                                "-0.268596, -0.268471, -0.260471, -0.233346", \
                                "-0.307971, -0.307971, -0.299971, -0.272721");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.214898, -0.214148, -0.202898, -0.170398", \
                                "-0.215398, -0.214648, -0.203398, -0.170898", \
                                "-0.224898, -0.224148, -0.212898, -0.180398", \
                                "-0.260648, -0.259898, -0.248648, -0.215898");
                    }
                }
            }
        }
        pin (csb0) {
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00460149;
            rise_capacitance : 0.00453953;
            fall_capacitance : 0.00460149;
            timing () {
                related_pin : "clk0";
                timing_type : hold_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("0.286533, 0.286033, 0.276658, 0.248908", \
                            "0.287158, 0.286658, 0.277033, 0.249408", \
                            "0.296658, 0.296158, 0.286533, 0.258908", \
                            "0.332033, 0.331658, 0.321908, 0.294408");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("0.222253, 0.221253, 0.210253, 0.178753", \
                            "0.222753, 0.221753, 0.210753, 0.179253", \
                            "0.232003, 0.231253, 0.220253, 0.188753", \
                            "0.267503, 0.266753, 0.255753, 0.224253");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : setup_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("-0.26781, -0.26731, -0.259185, -0.23181", \
                            "-0.26831, -0.26781, -0.25981, -0.23231", \
                            "-0.27856, -0.27831, -0.27006, -0.24256", \
                            "-0.31731, -0.31681, -0.30856, -0.28081");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("-0.215057, -0.214307, -0.203057, -0.170557", \
                            "-0.215557, -0.214807, -0.203557, -0.171057", \
                            "-0.225057, -0.224307, -0.213057, -0.180557", \
                            "-0.260807, -0.260182, -0.248807, -0.216057");
                }
            }
        }
        pin (web0) {
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00456969;
            rise_capacitance : 0.0045632;
            fall_capacitance : 0.00456969;
            timing () {
                related_pin : "clk0";
                timing_type : hold_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("0.286816, 0.286066, 0.276566, 0.249066", \
                            "0.287191, 0.286816, 0.277066, 0.249441", \
                            "0.296566, 0.296191, 0.286441, 0.259066", \
                            "0.332066, 0.331441, 0.322066, 0.294441");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("0.222253, 0.221253, 0.210253, 0.178753", \
                            "0.222753, 0.221753, 0.210753, 0.179253", \
                            "0.232003, 0.231253, 0.220253, 0.188753", \
                            "0.267503, 0.266753, 0.255753, 0.224253");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : setup_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("-0.26756, -0.26731, -0.259185, -0.23156", \
                            "-0.268185, -0.26781, -0.25956, -0.23206", \
                            "-0.27856, -0.278185, -0.27006, -0.242435", \
                            "-0.317185, -0.316685, -0.308435, -0.28081");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("-0.215057, -0.214307, -0.203057, -0.170557", \
                            "-0.215557, -0.214807, -0.203557, -0.171057", \
                            "-0.225057, -0.224307, -0.213057, -0.180557", \
                            "-0.260807, -0.260182, -0.248807, -0.216057");
                }
            }
        }
        pin (clk0) {
            direction : input;
            clock : true;
            max_transition : 0.16;
            capacitance : 0.00175707;
            rise_capacitance : 0.00174947;
            fall_capacitance : 0.00175707;
            timing () {
                related_pin : "clk0";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("1.759");
                }
                fall_constraint (scalar) {
                    values ("3.351");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : minimum_period;
                rise_constraint (scalar) {
                    values ("5.111");
                }
                fall_constraint (scalar) {
                    values ("5.111");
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
            max_transition : 0.16;
            capacitance : 0.00456969;
            rise_capacitance : 0.00456312;
            fall_capacitance : 0.00456969;
            pin (addr1[7:0]) {
                timing () {
                    related_pin : "clk1";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.236737, 0.236362, 0.228737, 0.200487", \
                                "0.237237, 0.236987, 0.229237, 0.200987", \
                                "0.246612, 0.246237, 0.238612, 0.210237", \
                                "0.281987, 0.281612, 0.273987, 0.245612");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.203119, 0.202119, 0.191119, 0.157869", \
                                "0.203619, 0.202869, 0.191619, 0.158369", \
                                "0.212869, 0.212119, 0.200869, 0.167869", \
                                "0.248244, 0.247369, 0.236244, 0.203119");
                    }
                }
                timing () {
                    related_pin : "clk1";
                    timing_type : setup_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("-0.195548, -0.195423, -0.187423, -0.160923", \
                                "-0.196173, -0.195923, -0.187923, -0.161423", \
                                "-0.206423, -0.206173, -0.198423, -0.171923", \
                                "-0.245298, -0.244923, -0.237173, -0.210673");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.194745, -0.193995, -0.182745, -0.149495", \
                                "-0.195245, -0.194495, -0.183245, -0.149995", \
                                "-0.204745, -0.203995, -0.192745, -0.159495", \
                                "-0.240495, -0.23987, -0.228495, -0.195245");
                    }
                }
            }
        }
        pin (csb1) {
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00459351;
            rise_capacitance : 0.00453942;
            fall_capacitance : 0.00459351;
            timing () {
                related_pin : "clk1";
                timing_type : hold_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("0.236069, 0.235694, 0.228194, 0.199694", \
                            "0.236694, 0.236194, 0.228569, 0.200194", \
                            "0.245944, 0.245569, 0.237944, 0.209694", \
                            "0.281444, 0.280944, 0.273444, 0.245194");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("0.202325, 0.201575, 0.190325, 0.157325", \
                            "0.202825, 0.202075, 0.190825, 0.157825", \
                            "0.212325, 0.211575, 0.200325, 0.167325", \
                            "0.247575, 0.247075, 0.2357, 0.202575");
                }
            }
            timing () {
                related_pin : "clk1";
                timing_type : setup_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("-0.204083, -0.203833, -0.195958, -0.169333", \
                            "-0.204583, -0.204333, -0.196583, -0.169833", \
                            "-0.214833, -0.214583, -0.206833, -0.180083", \
                            "-0.253333, -0.253083, -0.245333, -0.218583");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("-0.195129, -0.194629, -0.183129, -0.150129", \
                            "-0.195629, -0.195129, -0.183629, -0.150629", \
                            "-0.205129, -0.204629, -0.193379, -0.160129", \
                            "-0.241129, -0.240504, -0.229129, -0.195879");
                }
            }
        }
        pin (clk1) {
            direction : input;
            clock : true;
            max_transition : 0.16;
            capacitance : 0.00175707;
            rise_capacitance : 0.00174947;
            fall_capacitance : 0.00175707;
            timing () {
                related_pin : "clk1";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("1.707");
                }
                fall_constraint (scalar) {
                    values ("3.519");
                }
            }
            timing () {
                related_pin : "clk1";
                timing_type : minimum_period;
                rise_constraint (scalar) {
                    values ("5.278");
                }
                fall_constraint (scalar) {
                    values ("5.278");
                }
            }
        }
    }
}
