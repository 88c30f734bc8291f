// Written by tests/cases/make_wrapper_sdf.py: the wrapper's SDF with every IOPATH delay halved, deliberately wrong
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "sram_wrapper")
  (VENDOR "edgeaccess")
  (PROGRAM "edgeaccess sdf")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_sram_1kbyte_1rw1r_32x256_8")
    (INSTANCE sram)
    (DELAY
      (ABSOLUTE
        (IOPATH (posedge clk0) dout0[0] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[1] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[2] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[3] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[4] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[5] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[6] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[7] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[8] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[9] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[10] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[11] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[12] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[13] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[14] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[15] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[16] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[17] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[18] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[19] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[20] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[21] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[22] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[23] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[24] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[25] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[26] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[27] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[28] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[29] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[30] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk0) dout0[31] () (0.9817:0.9817:0.9817))
        (IOPATH (posedge clk1) dout1[0] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[1] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[2] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[3] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[4] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[5] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[6] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[7] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[8] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[9] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[10] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[11] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[12] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[13] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[14] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[15] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[16] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[17] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[18] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[19] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[20] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[21] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[22] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[23] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[24] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[25] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[26] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[27] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[28] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[29] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[30] () (0.969755:0.969755:0.969755))
        (IOPATH (posedge clk1) dout1[31] () (0.969755:0.969755:0.969755))
      )
    )
    (TIMINGCHECK
      (SETUPHOLD (negedge addr0[0]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge addr0[0]) (posedge clk0) (-0.208964:-0.208964:-0.208964) (0.232495:0.232495:0.232495))
      (SETUPHOLD (negedge addr0[1]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge addr0[1]) (posedge clk0) (-0.208964:-0.208964:-0.208964) (0.232495:0.232495:0.232495))
      (SETUPHOLD (negedge addr0[2]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge addr0[2]) (posedge clk0) (-0.208964:-0.208964:-0.208964) (0.232495:0.232495:0.232495))
      (SETUPHOLD (negedge addr0[3]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge addr0[3]) (posedge clk0) (-0.208964:-0.208964:-0.208964) (0.232495:0.232495:0.232495))
      (SETUPHOLD (negedge addr0[4]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge addr0[4]) (posedge clk0) (-0.208964:-0.208964:-0.208964) (0.232495:0.232495:0.232495))
      (SETUPHOLD (negedge addr0[5]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge addr0[5]) (posedge clk0) (-0.208964:-0.208964:-0.208964) (0.232495:0.232495:0.232495))
      (SETUPHOLD (negedge addr0[6]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge addr0[6]) (posedge clk0) (-0.208964:-0.208964:-0.208964) (0.232495:0.232495:0.232495))
      (SETUPHOLD (negedge addr0[7]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge addr0[7]) (posedge clk0) (-0.208964:-0.208964:-0.208964) (0.232495:0.232495:0.232495))
      (SETUPHOLD (negedge csb0) (posedge clk0) (-0.175422:-0.175422:-0.175422) (0.181241:0.181241:0.181241))
      (SETUPHOLD (posedge csb0) (posedge clk0) (-0.217814:-0.217814:-0.217814) (0.232301:0.232301:0.232301))
      (SETUPHOLD (negedge din0[0]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[0]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[1]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[1]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[2]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[2]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[3]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[3]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[4]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[4]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[5]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[5]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[6]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[6]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[7]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[7]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[8]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[8]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[9]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[9]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[10]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[10]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[11]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[11]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[12]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[12]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[13]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[13]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[14]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[14]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[15]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[15]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[16]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[16]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[17]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[17]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[18]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[18]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[19]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[19]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[20]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[20]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[21]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[21]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[22]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[22]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[23]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[23]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[24]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[24]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[25]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[25]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[26]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[26]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[27]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[27]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[28]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[28]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[29]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[29]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[30]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[30]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge din0[31]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge din0[31]) (posedge clk0) (-0.208966:-0.208966:-0.208966) (0.232497:0.232497:0.232497))
      (SETUPHOLD (negedge web0) (posedge clk0) (-0.175488:-0.175488:-0.175488) (0.181306:0.181306:0.181306))
      (SETUPHOLD (posedge web0) (posedge clk0) (-0.217479:-0.217479:-0.217479) (0.231916:0.231916:0.231916))
      (SETUPHOLD (negedge wmask0[0]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge wmask0[0]) (posedge clk0) (-0.208963:-0.208963:-0.208963) (0.232493:0.232493:0.232493))
      (SETUPHOLD (negedge wmask0[1]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge wmask0[1]) (posedge clk0) (-0.208963:-0.208963:-0.208963) (0.232493:0.232493:0.232493))
      (SETUPHOLD (negedge wmask0[2]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge wmask0[2]) (posedge clk0) (-0.208963:-0.208963:-0.208963) (0.232493:0.232493:0.232493))
      (SETUPHOLD (negedge wmask0[3]) (posedge clk0) (-0.17533:-0.17533:-0.17533) (0.181675:0.181675:0.181675))
      (SETUPHOLD (posedge wmask0[3]) (posedge clk0) (-0.208963:-0.208963:-0.208963) (0.232493:0.232493:0.232493))
      (SETUPHOLD (negedge addr1[0]) (posedge clk1) (-0.156287:-0.156287:-0.156287) (0.163074:0.163074:0.163074))
      (SETUPHOLD (posedge addr1[0]) (posedge clk1) (-0.155796:-0.155796:-0.155796) (0.191209:0.191209:0.191209))
      (SETUPHOLD (negedge addr1[1]) (posedge clk1) (-0.156287:-0.156287:-0.156287) (0.163074:0.163074:0.163074))
      (SETUPHOLD (posedge addr1[1]) (posedge clk1) (-0.155796:-0.155796:-0.155796) (0.191209:0.191209:0.191209))
      (SETUPHOLD (negedge addr1[2]) (posedge clk1) (-0.156287:-0.156287:-0.156287) (0.163074:0.163074:0.163074))
      (SETUPHOLD (posedge addr1[2]) (posedge clk1) (-0.155796:-0.155796:-0.155796) (0.191209:0.191209:0.191209))
      (SETUPHOLD (negedge addr1[3]) (posedge clk1) (-0.156287:-0.156287:-0.156287) (0.163074:0.163074:0.163074))
      (SETUPHOLD (posedge addr1[3]) (posedge clk1) (-0.155796:-0.155796:-0.155796) (0.191209:0.191209:0.191209))
      (SETUPHOLD (negedge addr1[4]) (posedge clk1) (-0.156287:-0.156287:-0.156287) (0.163074:0.163074:0.163074))
      (SETUPHOLD (posedge addr1[4]) (posedge clk1) (-0.155796:-0.155796:-0.155796) (0.191209:0.191209:0.191209))
      (SETUPHOLD (negedge addr1[5]) (posedge clk1) (-0.156287:-0.156287:-0.156287) (0.163074:0.163074:0.163074))
      (SETUPHOLD (posedge addr1[5]) (posedge clk1) (-0.155796:-0.155796:-0.155796) (0.191209:0.191209:0.191209))
      (SETUPHOLD (negedge addr1[6]) (posedge clk1) (-0.156287:-0.156287:-0.156287) (0.163074:0.163074:0.163074))
      (SETUPHOLD (posedge addr1[6]) (posedge clk1) (-0.155796:-0.155796:-0.155796) (0.191209:0.191209:0.191209))
      (SETUPHOLD (negedge addr1[7]) (posedge clk1) (-0.156287:-0.156287:-0.156287) (0.163074:0.163074:0.163074))
      (SETUPHOLD (posedge addr1[7]) (posedge clk1) (-0.155796:-0.155796:-0.155796) (0.191209:0.191209:0.191209))
      (SETUPHOLD (negedge csb1) (posedge clk1) (-0.156708:-0.156708:-0.156708) (0.162384:0.162384:0.162384))
      (SETUPHOLD (posedge csb1) (posedge clk1) (-0.163514:-0.163514:-0.163514) (0.190928:0.190928:0.190928))
      (WIDTH (posedge clk0) (0.944:0.944:0.944))
      (WIDTH (negedge clk0) (2.746:2.746:2.746))
      (PERIOD (posedge clk0) (3.813:3.813:3.813))
      (WIDTH (posedge clk1) (0.944:0.944:0.944))
      (WIDTH (negedge clk1) (2.875:2.875:2.875))
      (PERIOD (posedge clk1) (3.874:3.874:3.874))
    )
  )
)
