/*
 * Written by edgeaccess from its own ngspice runs of the kit netlist at tt_025C_1v80. model.json and
 * errors.md beside the sample give every figure with its run.
 *
 * Left out, because a table misses the kit's by a median past 25% (the reference is the kit's
 * sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib): dout0 from clk0 on the falling edge (cell_rise
 * +463%, rise_transition +25545%); dout1 from clk1 on the falling edge (cell_rise +524%,
 * rise_transition +23581%).
 *
 * dout0 and dout1 carry only the reset arc after the clock's rise, so a timing tool times read data by
 * the reset alone and can report a path from dout as met while the access, which follows the clock's
 * fall, arrives after the capture edge (tests/cases/wrapper_4ns.tcl).
 *
 * max_capacitance is 0 on dout0 and dout1: at the largest table slew the measured transition is over
 * the limit at every load, so every such net is reported as a violation.
 */
library (sky130_sram_1kbyte_1rw1r_32x256_8__tt_025C_1v80) {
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
    operating_conditions (tt_025C_1v80) {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
    default_operating_conditions : tt_025C_1v80;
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
            capacitance : 0.00467731;
            rise_capacitance : 0.00467731;
            fall_capacitance : 0.00459016;
            memory_write () {
                address : addr0;
                clocked_on : clk0;
            }
            pin (din0[31:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.247144, 0.246769, 0.238144, 0.212394", \
                                "0.247644, 0.247144, 0.238519, 0.212769", \
                                "0.255519, 0.255144, 0.246394, 0.220644", \
                                "0.277269, 0.276894, 0.268144, 0.242394");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.190582, 0.189832, 0.179832, 0.152082", \
                                "0.191082, 0.190332, 0.180332, 0.152582", \
                                "0.198832, 0.198082, 0.188082, 0.160332", \
                                "0.220832, 0.220082, 0.210082, 0.182332");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("-0.220587, -0.220337, -0.212837, -0.187087", \
                                "-0.221087, -0.220837, -0.213337, -0.187587", \
                                "-0.229837, -0.229587, -0.222087, -0.196337", \
                                "-0.254337, -0.254087, -0.246587, -0.220587");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.18443, -0.18368, -0.17343, -0.14468", \
                                "-0.18493, -0.18418, -0.17393, -0.14518", \
                                "-0.19293, -0.19218, -0.18193, -0.15318", \
                                "-0.21468, -0.21393, -0.20393, -0.17518");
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
                        values ("1.87451, 1.91597, 1.98429, 2.09075, 2.18892, 2.28492", \
                                "1.87506, 1.91652, 1.98484, 2.0913, 2.18947, 2.28546", \
                                "1.88096, 1.92242, 1.99074, 2.09719, 2.19537, 2.29136", \
                                "1.90651, 1.94797, 2.01629, 2.12274, 2.22091, 2.31691");
                    }
                    fall_transition (delay_template_4x6) {
                        values ("0.233176, 0.273496, 0.350007, 0.512531, 0.673669, 0.830765", \
                                "0.233133, 0.273454, 0.349964, 0.512488, 0.673626, 0.830722", \
                                "0.23406, 0.27438, 0.350891, 0.513414, 0.674552, 0.831649", \
                                "0.233894, 0.274214, 0.350725, 0.513248, 0.674386, 0.831483");
                    }
                }
            }
        }
        bus (addr0) {
            bus_type : addr;
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00467814;
            rise_capacitance : 0.00467814;
            fall_capacitance : 0.00459016;
            pin (addr0[7:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.247144, 0.246769, 0.238144, 0.212394", \
                                "0.247644, 0.247144, 0.238519, 0.212769", \
                                "0.255519, 0.255144, 0.246394, 0.220644", \
                                "0.277269, 0.276894, 0.268144, 0.242394");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.190582, 0.189832, 0.179832, 0.152082", \
                                "0.191082, 0.190332, 0.180332, 0.152582", \
                                "0.198832, 0.198082, 0.188082, 0.160332", \
                                "0.220832, 0.220082, 0.210082, 0.182332");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("-0.220587, -0.220337, -0.212837, -0.187087", \
                                "-0.221087, -0.220837, -0.213337, -0.187587", \
                                "-0.229837, -0.229587, -0.222087, -0.196337", \
                                "-0.254337, -0.254087, -0.246587, -0.220587");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.18443, -0.18368, -0.17343, -0.14468", \
                                "-0.18493, -0.18418, -0.17393, -0.14518", \
                                "-0.19293, -0.19218, -0.18193, -0.15318", \
                                "-0.21468, -0.21393, -0.20393, -0.17518");
                    }
                }
            }
        }
        bus (wmask0) {
            bus_type : wmask;
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00467867;
            rise_capacitance : 0.00467867;
            fall_capacitance : 0.00459016;
            pin (wmask0[3:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.247144, 0.246769, 0.238144, 0.212394", \
                                "0.247644, 0.247144, 0.238519, 0.212769", \
                                "0.255519, 0.255144, 0.246394, 0.220644", \
                                "0.277269, 0.276894, 0.268144, 0.242394");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.190582, 0.189832, 0.179832, 0.152082", \
                                "0.191082, 0.190332, 0.180332, 0.152582", \
                                "0.198832, 0.198082, 0.188082, 0.160332", \
                                "0.220832, 0.220082, 0.210082, 0.182332");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("-0.220587, -0.220337, -0.212837, -0.187087", \
                                "-0.221087, -0.220837, -0.213337, -0.187587", \
                                "-0.229837, -0.229587, -0.222087, -0.196337", \
                                "-0.254337, -0.254087, -0.246587, -0.220587");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.18443, -0.18368, -0.17343, -0.14468", \
                                "-0.18493, -0.18418, -0.17393, -0.14518", \
                                "-0.19293, -0.19218, -0.18193, -0.15318", \
                                "-0.21468, -0.21393, -0.20393, -0.17518");
                    }
                }
            }
        }
        pin (csb0) {
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00463119;
            rise_capacitance : 0.00454805;
            fall_capacitance : 0.00463119;
            timing () {
                related_pin : "clk0";
                timing_type : hold_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("0.246701, 0.246326, 0.237576, 0.211826", \
                            "0.247326, 0.246826, 0.238076, 0.212326", \
                            "0.255076, 0.254826, 0.245951, 0.220201", \
                            "0.276826, 0.276451, 0.267701, 0.241951");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("0.190356, 0.189606, 0.179356, 0.151606", \
                            "0.190606, 0.189856, 0.179856, 0.152106", \
                            "0.198856, 0.197856, 0.187856, 0.160106", \
                            "0.220606, 0.219606, 0.209606, 0.181856");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : setup_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("-0.229724, -0.229224, -0.221474, -0.195474", \
                            "-0.230224, -0.229724, -0.222099, -0.195849", \
                            "-0.238724, -0.238474, -0.230724, -0.204474", \
                            "-0.262724, -0.262474, -0.254474, -0.228224");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("-0.184588, -0.183838, -0.173588, -0.144838", \
                            "-0.185088, -0.184338, -0.174088, -0.145338", \
                            "-0.193088, -0.192338, -0.182088, -0.153338", \
                            "-0.214838, -0.214088, -0.204088, -0.175338");
                }
            }
        }
        pin (web0) {
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00467835;
            rise_capacitance : 0.00467835;
            fall_capacitance : 0.00459016;
            timing () {
                related_pin : "clk0";
                timing_type : hold_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("0.246701, 0.246326, 0.237576, 0.211826", \
                            "0.247326, 0.246826, 0.238076, 0.212326", \
                            "0.255076, 0.254826, 0.245951, 0.220201", \
                            "0.276826, 0.276451, 0.267701, 0.241951");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("0.190356, 0.189606, 0.179356, 0.151606", \
                            "0.190606, 0.189856, 0.179856, 0.152106", \
                            "0.198856, 0.197856, 0.187856, 0.160106", \
                            "0.220606, 0.219606, 0.209606, 0.181856");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : setup_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("-0.229474, -0.229224, -0.221474, -0.195224", \
                            "-0.229974, -0.229724, -0.222099, -0.195849", \
                            "-0.238724, -0.238474, -0.230724, -0.204474", \
                            "-0.262724, -0.262224, -0.254474, -0.228224");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("-0.184588, -0.183838, -0.173588, -0.144838", \
                            "-0.185088, -0.184338, -0.174088, -0.145338", \
                            "-0.193088, -0.192338, -0.182088, -0.153338", \
                            "-0.214838, -0.214088, -0.204088, -0.175338");
                }
            }
        }
        pin (clk0) {
            direction : input;
            clock : true;
            max_transition : 0.16;
            capacitance : 0.00184274;
            rise_capacitance : 0.0018258;
            fall_capacitance : 0.00184274;
            timing () {
                related_pin : "clk0";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.944");
                }
                fall_constraint (scalar) {
                    values ("2.746");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : minimum_period;
                rise_constraint (scalar) {
                    values ("3.813");
                }
                fall_constraint (scalar) {
                    values ("3.813");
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
                        values ("1.85044, 1.89183, 1.96067, 2.07406, 2.16976, 2.26276", \
                                "1.85095, 1.89235, 1.96119, 2.07457, 2.17028, 2.26328", \
                                "1.85675, 1.89815, 1.96699, 2.08037, 2.17608, 2.26908", \
                                "1.88174, 1.92314, 1.99197, 2.10536, 2.20107, 2.29406");
                    }
                    fall_transition (delay_template_4x6) {
                        values ("0.235411, 0.281681, 0.358666, 0.511629, 0.66765, 0.821608", \
                                "0.235451, 0.281721, 0.358707, 0.511669, 0.667691, 0.821648", \
                                "0.235063, 0.281332, 0.358318, 0.51128, 0.667302, 0.821259", \
                                "0.235531, 0.2818, 0.358786, 0.511748, 0.66777, 0.821728");
                    }
                }
            }
        }
        bus (addr1) {
            bus_type : addr;
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00467281;
            rise_capacitance : 0.00467281;
            fall_capacitance : 0.00459016;
            pin (addr1[7:0]) {
                timing () {
                    related_pin : "clk1";
                    timing_type : hold_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("0.202869, 0.202369, 0.195119, 0.168119", \
                                "0.203369, 0.202869, 0.195619, 0.168619", \
                                "0.211119, 0.210869, 0.203619, 0.176619", \
                                "0.232744, 0.232619, 0.225369, 0.198369");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("0.172174, 0.171674, 0.161174, 0.131924", \
                                "0.172674, 0.171924, 0.161674, 0.132174", \
                                "0.180674, 0.179924, 0.169674, 0.140174", \
                                "0.202174, 0.201674, 0.191174, 0.161674");
                    }
                }
                timing () {
                    related_pin : "clk1";
                    timing_type : setup_rising;
                    rise_constraint (constraint_template_4x4) {
                        values ("-0.167108, -0.166983, -0.159608, -0.134608", \
                                "-0.167733, -0.167358, -0.160108, -0.135108", \
                                "-0.176358, -0.176108, -0.168608, -0.143608", \
                                "-0.200358, -0.199858, -0.192608, -0.167608");
                    }
                    fall_constraint (constraint_template_4x4) {
                        values ("-0.165387, -0.164637, -0.154387, -0.124637", \
                                "-0.165887, -0.165137, -0.154887, -0.125137", \
                                "-0.173887, -0.173137, -0.162887, -0.133137", \
                                "-0.195887, -0.195137, -0.184887, -0.155137");
                    }
                }
            }
        }
        pin (csb1) {
            direction : input;
            max_transition : 0.16;
            capacitance : 0.00462424;
            rise_capacitance : 0.00454833;
            fall_capacitance : 0.00462424;
            timing () {
                related_pin : "clk1";
                timing_type : hold_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("0.202393, 0.201893, 0.194643, 0.167643", \
                            "0.202643, 0.202393, 0.195143, 0.168143", \
                            "0.210643, 0.210143, 0.202893, 0.175893", \
                            "0.232393, 0.231893, 0.224643, 0.197643");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("0.171539, 0.170789, 0.160539, 0.131289", \
                            "0.172039, 0.171289, 0.161039, 0.131539", \
                            "0.180039, 0.179289, 0.169039, 0.139539", \
                            "0.201789, 0.201039, 0.190789, 0.161289");
                }
            }
            timing () {
                related_pin : "clk1";
                timing_type : setup_rising;
                rise_constraint (constraint_template_4x4) {
                    values ("-0.174408, -0.174158, -0.166908, -0.141658", \
                            "-0.174908, -0.174658, -0.167408, -0.142158", \
                            "-0.183658, -0.183158, -0.175908, -0.150908", \
                            "-0.207408, -0.206908, -0.199658, -0.174408");
                }
                fall_constraint (constraint_template_4x4) {
                    values ("-0.165863, -0.165113, -0.154863, -0.125113", \
                            "-0.166363, -0.165613, -0.155363, -0.125613", \
                            "-0.174363, -0.173613, -0.163363, -0.133613", \
                            "-0.196363, -0.195613, -0.185363, -0.155613");
                }
            }
        }
        pin (clk1) {
            direction : input;
            clock : true;
            max_transition : 0.16;
            capacitance : 0.00184274;
            rise_capacitance : 0.0018258;
            fall_capacitance : 0.00184274;
            timing () {
                related_pin : "clk1";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.944");
                }
                fall_constraint (scalar) {
                    values ("2.875");
                }
            }
            timing () {
                related_pin : "clk1";
                timing_type : minimum_period;
                rise_constraint (scalar) {
                    values ("3.874");
                }
                fall_constraint (scalar) {
                    values ("3.874");
                }
            }
        }
    }
}
