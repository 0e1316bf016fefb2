# moire-trip: trim procedure

How a production tester sets a part's 6-bit TRIM code so that its falling trip point lies within
8 mV of 1.20 V (the specification's row "Trip error after trim"), and rejects a part that can't get
there. The logic is `rtl/trim_search.sv`. Its self-checking bench is `tb/`, which runs around the
real-number model `model/monitor.sv`. It goes through the kit's stock OpenROAD flow in `flow/`.

## Conditions

| quantity | value | why |
|---|---|---|
| VDD | 1.80 V | the specification trims at typical supply (architecture, "Reading of the specification": trim) |
| temperature | 27 C | as above |
| CLK | 1 MHz, 50 % duty | the macro's own clock; the search's FSM runs on the same clock, on its rising edges |
| VREF | the chip's 0.6 V reference, as in use | the trip point is a ratio of VREF: trimming against the part's own reference trims both |
| HYST_EN | 0 from start to done | with HYST_EN = 0 each decision stands alone (no window); FLAG = 1 means VMON lies below the trip point T |
| VMON | forced by the tester at 1.200 V for the search and the first check, at 1.192 V for the second check, each settled before the tester answers LEVEL_READY | the two ends of the accepted band |

## Steps

1. **Start.** The FSM clears HYST_EN, sets CODE = 0 and asks for VMON = 1.200 V: a one-cycle
   LEVEL_REQ with LEVEL_LOW = 0. It then waits for the tester's LEVEL_READY, and lets one more
   cycle pass so that the next sample is taken on the settled level.
2. **Search, MSB first, one bit a cycle.** At a CLK rising edge the FSM sets the trial code: the
   bits kept so far plus the bit on trial. The macro samples VMON at that edge and decides at the
   falling edge with that code. FLAG is then valid before the next rising edge, where the FSM
   reads it (docs/design.md, "Trim and FLAG timing at the ports"). FLAG is never read at the edge
   that set the code it judges.
   - FLAG = 0 means T is still below 1.200 V, so the bit is kept.
   - FLAG = 1 means T has passed 1.200 V, so the bit is dropped.

   The next trial code is set at the same edge that reads FLAG. After bit 0 the code is the
   largest one whose trip point lies below 1.200 V (the trim is monotonic: own row `trim_dnl`),
   or 0 when none does.
3. **Check at 1.200 V.** The final code is set and FLAG read at the next edge; it must read 0
   (T below 1.200 V).
4. **Check at 1.192 V.** The FSM asks for VMON = 1.192 V (LEVEL_REQ with LEVEL_LOW = 1), waits for
   LEVEL_READY and one more cycle, and reads FLAG. It must read 1 (T above 1.192 V).
5. **Done.** DONE rises and BUSY falls, and HYST_EN returns to 1. REJECT is 1 when either check
   read wrong. CODE holds the result until the next START. The tester stores the code in the
   chip's trim storage, and the macro takes it as a static TRIM[5:0].

A part passes only when 1.192 V < T(code) < 1.200 V, so its trimmed error is under 8 mV at
the trim's conditions (design-review P4). The search alone could not tell two failures apart
from a good part:
- a part whose trip point stays below 1.200 V at code 63 ends at 63 with every FLAG read 0;
- a part whose trip point is above 1.200 V even at code 0 ends at code 0, and code 0 is never
  decided.

The 1.192 V check catches the first, and the 1.200 V check the second. The
search's own result is one LSB (3.57 mV) or less below 1.200 V for any part inside the trim range,
so a good part passes both checks with margin; a part is rejected only when its untrimmed trip
point lies outside what the 6 bits reach (about 1.086 to 1.311 V at code 0 and 63 on the ideal
ratio; the drawn core trips 3 to 6 mV lower: ramp, the CI run of 3bb7ac8).

## The tester's side

- LEVEL_READY is a one-cycle pulse answering one LEVEL_REQ. The tester raises it once VMON has
  settled at the level asked, and no earlier than the cycle after it sees LEVEL_REQ. The FSM takes
  any LEVEL_READY that comes while it waits, so the tester's logic is reset with the FSM (RST_N),
  and a pulse left over from before a reset can't answer the next search's request.
- A search starts on START's rising edge. A START held high starts one search, and CODE and REJECT
  then hold the result until START rises again.
- RST_N is asynchronous and active low. Reset gives CODE 0, HYST_EN 1 and every other output 0,
  whatever the FSM was doing.

## Test time

One search takes 6 cycles for the bits, 1 for the first check, 2 for the two settling cycles, 1 for
the second check, and the tester's two level changes: about 12 us plus the tester's settling, at
1 MHz.

## What shows that it works

- The trim bench `trim` (signoff/monitor.toml) runs the same procedure on the transistors, the
  drawn core's extraction included, on 20 fixed-seed mismatch samples (moire.search.trim_search,
  the search of step 2). Its rows are trip_trimmed (8 mV at tt) and trip_over_corners (20 mV with
  the same codes at every corner and both temperature ends). Their figures are in README.md,
  "Results".
- The logic's bench `logic_bench` (tb/, Icarus) runs `rtl/trim_search.sv` against the model over
  parts whose offset spans the trim range and beyond both ends. It takes the expected code and
  reject flag from the definition above, by probing every code of the part's model, not from the
  RTL. A reset test fails on any unknown output. Row logic_bench: 0 failures in 95,763 checks over
  82 parts (the CI run of 3bb7ac8).
- The planted fault `search_keeps_on_flag1` (tests/faults/search_keeps_on_flag1.patch), a search
  that keeps a bit when FLAG = 1, must fail logic_bench; it gave 1517 failures (the CI run of
  3bb7ac8).
- The flow bench `logic_flow` (flow/, moire/flow.py) takes the FSM through the kit's stock
  OpenROAD flow on sky130hd. Its rows: no routing, DRC or antenna violation (logic_route), and no
  negative setup or hold slack at the slow and fast corners with a 5 % derate (logic_setup,
  logic_hold). In the CI run of 3bb7ac8: 0 violations, setup slack 377.99 ns, hold slack 0.2045 ns.
- moire.search.trim_search, the transistor benches' search, has no reject flag. For a part outside
  the range only its trip_error_mv shows the miss. The
  RTL's checks are the production procedure.
