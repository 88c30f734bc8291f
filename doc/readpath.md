# The read path of sky130_sram_1kbyte_1rw1r_32x256_8 at tt

The figures below come from the path deck of `edgeaccess build --macro sky130_sram_1kbyte_1rw1r_32x256_8
--corner tt_025C_1v80` (2026-12-19, tt, 1.8 V, 25 C, clock slew 5 ps, 6.89 fF on the measured `dout` bit).
They are read from the `path` entries of `build/.../model.json`. The path deck is the whole macro with its
array cut to rows 1 and 5 and to physical column 0, which carries bit 0 for column select 0 (13,374
devices). Each port reads address 2 (row 1, storing 0) and then address 10 (row 5, storing 1), so the
measured read of 1 follows a read of the opposite data in the same column. The clock period is 5 ns with a
2 ns high phase. The idle port's clock runs with its chip select high.

## Measured timeline

Times are 50% crossings in ps after the clock's falling edge (read) or rising edge (reset).

| event | port 0 | port 1 |
|---|---:|---:|
| `wl_en` rises | 784 | 755 |
| wordline of row 5 rises | 972 | 944 |
| replica bitline `rbl_bl` falls | 1051 | 1137 |
| data bitline `br` falls | 1149 | 1351 |
| latch node `dint_bar` falls | 1521 | 1772 |
| `dout` rises (access) | 1913 | 2217 |
| `s_en` rises | 2674 | 2801 |
| after the rising edge: `p_en_bar` falls | 713 | 660 |
| wordline falls | 927 | 878 |
| `br` rises again | 892 | 935 |
| `s_en` falls | 1004 | 925 |
| `dout` falls (reset) | 1936 | 1895 |

The `dout` rise takes 1209 ps (port 0) and 1126 ps (port 1) from 10% to 90%, and its fall 355 ps and
367 ps. At `s_en` the latch's own differential `dint - dint_bar` is already 1.07 V on both ports.

## What puts dout through 50%

On both ports `dout` passes 50% well before `s_en` rises: 761 ps before it on port 0 and 584 ps on port 1.
The data bitline falls within 180 ps of the wordline, and `dint_bar` follows it through the isolation PMOS.
That PMOS passes a low level poorly, so `dint_bar` falls slowly and the output inverter turns over while the
latch is still off. When `s_en` fires, the latch only finishes the edge, which is why the rise is slow.
So at tt the access is set by the path before `s_en`, and the model follows it.

- The access table is the path deck's access at the reference load, carried over load by the sense stage's
  wordline-to-`dout` delay with `s_en` at the path deck's own wordline-to-`s_en` interval (1.70 ns on port 0,
  1.86 ns on port 1).
- The latch law (after `s_en`) is fitted on the sense stage where `dout` has not moved at `s_en`. It does not
  set any table at tt. On port 1 at 27.56 fF the stage shows `dout` crossing after `s_en`, so the largest
  load is where the two paths meet.

## Reset

The reset is not timed by `s_en`. After the rising edge `p_en_bar` falls, the precharge lifts the bitlines
and `dint_bar` through the isolation PMOS, and `dout` falls about 1.2 ns after `p_en_bar`. The reset table is
the path deck's clock-to-`dout` fall at the reference load, carried over load by the sense stage's
precharge-to-`dout` fall.

## Port 1

Port 1 is about 300 ps slower on access. Its data bitline falls 200 ps later than port 0's after a wordline
that rises 30 ps earlier, and its replica bitline 90 ps later, so its `s_en` also comes later.
