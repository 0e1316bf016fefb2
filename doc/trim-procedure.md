# moire-trip trim procedure

You trim each part once, on the production tester, so that its falling trip point lies within
8 mV of 1.20 V. The tester forces VMON, and a small state machine (`rtl/trim_search.sv`) sets the
6-bit TRIM code most significant bit first, reading FLAG after each trial. The search ends with two
checks of the final code, which reject a part whose trip point the six bits cannot bring into the
band. The state machine runs on the macro's own clock, so you can place it in the tester's logic
or on the chip beside the macro.

## Conditions

Hold these conditions from START to DONE.

| quantity | value | reason |
|---|---|---|
| VDD | 1.80 V | the trim is made at the typical supply |
| temperature | 27 C | the trim is made at room temperature |
| CLK | 1 MHz, 50 % duty | the macro's clock, which also clocks the state machine on its rising edges |
| VREF | the chip's own 0.6 V reference | the trip point is a ratio of VREF, so trimming against the part's own reference trims both |
| HYST_EN | 0, driven by the state machine | each decision then stands alone and FLAG = 1 means VMON is below the trip point |
| VMON | 1.200 V for the search and the first check, 1.192 V for the second check | the two ends of the accepted band |

VMON must be settled at the level asked before you answer LEVEL_READY. The macro draws about
1.2 pC from VMON at each sample (see the datasheet), so force VMON from a source that holds it
within 0.1 mV of the level at every sample.

## Ports of the state machine

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | the macro's CLK; every register changes on its rising edge |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | a search starts on its rising edge while the machine is idle |
| flag | input | 1 | the macro's FLAG |
| level_ready | input | 1 | one-cycle pulse from the tester: VMON has settled at the level asked |
| code | output | 6 | to the macro's TRIM[5:0]; the result once DONE is high |
| hyst_en | output | 1 | to the macro's HYST_EN; 0 from START to DONE |
| level_req | output | 1 | one-cycle request for the tester to force VMON |
| level_low | output | 1 | with LEVEL_REQ, 0 asks for 1.200 V and 1 for 1.192 V |
| busy | output | 1 | a search is running |
| done | output | 1 | the result is valid, held until the next START |
| reject | output | 1 | with DONE, a check of the final code read wrong |

Reset gives CODE = 0, HYST_EN = 1 and every other output 0, whatever the machine was doing.

## Steps

1. **Start.** The machine clears HYST_EN, sets CODE to 0 and asks for VMON = 1.200 V. It waits
   for LEVEL_READY and lets one more cycle pass, so that the next sample is taken on the settled
   level.
2. **Search.** At a rising edge of CLK the machine sets the trial code, which is the bits kept so
   far plus the bit on trial. The macro samples VMON at that edge and decides at the falling edge
   with that code, and the machine reads FLAG at the next rising edge. A FLAG of 0 means the trip
   point is still below 1.200 V, so the bit is kept. A FLAG of 1 means the trip point has passed
   1.200 V, so the bit is dropped. The next trial is set at the same edge that reads FLAG, so the
   six bits take six cycles.
3. **Check at 1.200 V.** The machine sets the final code and reads FLAG at the next edge. It must
   read 0.
4. **Check at 1.192 V.** The machine asks for VMON = 1.192 V, waits for LEVEL_READY and one more
   cycle, and reads FLAG. It must read 1.
5. **Done.** DONE rises, BUSY falls and HYST_EN returns to 1. REJECT is 1 when either check read
   wrong. Store CODE in the chip's trim storage, from which the macro takes it as a static
   TRIM[5:0].

FLAG is never read at the edge that set the code it judges. A change of TRIM that is settled 50 ns
before a falling edge of CLK is used by the decision at that edge (own row trim_timing).

## Where the trimmed trip point lands

The search keeps the largest code whose trip point lies below 1.200 V. Because the trim is
monotonic (own row trim_dnl), a part inside the trim range therefore lands between 0 and 1 LSB
(3.57 mV) below 1.200 V, never above it. In the trim bench's 20 samples at tt the trimmed trip
points were 1196.5 to 1199.9 mV (trip_trimmed, worst 3.5 mV, the CI run named in the datasheet's
results table). This spends up to one LSB of the 8 mV row on quantisation, all on one side. A
search that centred the point (for example by a last comparison half an LSB higher) would halve
that, but it would need a third VMON level and is not part of this macro.

## Why a part is rejected

A part passes only when its trip point at the final code lies between 1.192 V and 1.200 V, so its
trimmed error is under 8 mV at the trim's conditions. The search alone cannot tell two failures
from a good part. A part whose trip point stays below 1.200 V even at code 63 ends at 63 with
every FLAG read 0, and the 1.192 V check catches it. A part whose trip point lies above 1.200 V
even at code 0 ends at code 0, which is never decided, and the 1.200 V check catches it. On the
array's ratio the six bits reach about 1.086 V at code 0 and 1.311 V at code 63, so a part is
rejected only when its untrimmed trip point lies outside what the bits reach.

## The tester's side

LEVEL_READY is a one-cycle pulse that answers one LEVEL_REQ. Raise it once VMON has settled at the
level asked, and no earlier than the cycle after you see LEVEL_REQ. The machine takes any
LEVEL_READY that comes while it waits, so reset the tester's logic with the machine (RST_N), and a
pulse left over from before a reset cannot answer the next request. A START held high starts one
search, and CODE and REJECT then hold the result until START rises again.

## Test time

The edge of CLK that sees START asks for 1.200 V. The table counts the rising edges after it, state
by state, up to the one that raises DONE. It assumes the fastest tester that the procedure allows,
which raises LEVEL_READY in the cycle after the edge at which it sees LEVEL_REQ.

| state | edges | what the edges do |
|---|---|---|
| WAIT_HI | 2 | the tester sees LEVEL_REQ at the first and answers, and the machine sees LEVEL_READY at the second |
| SETTLE_HI | 1 | sets the trial of bit 5 on the settled level |
| SEARCH | 6 | each reads one trial's FLAG and sets the next trial |
| CHECK_HI | 1 | reads the check at 1.200 V and asks for 1.192 V |
| WAIT_LO | 2 | as WAIT_HI |
| SETTLE_LO | 1 | one cycle on the settled level |
| CHECK_LO | 1 | reads the check at 1.192 V and raises DONE |

That is 14 cycles, so the least test time is 14 us at 1 MHz, with VMON settled at each level
within the cycle in which the tester answers. Every further cycle that your tester waits for VMON
to settle before it raises LEVEL_READY adds 1 us, at either level.

## How the procedure is verified

The trim bench `trim` runs the same search on the transistors (the drawn core's extraction with
the other leaves' schematics) for 20 fixed-seed mismatch samples. Its rows are trip_trimmed (8 mV
at tt) and trip_over_corners (20 mV with the same codes at every corner and both temperature
ends). The transistor bench's search has no reject flag, because a part outside the range shows
up in its trip_error_mv.

The logic bench `logic_bench` (tb/, Icarus) runs `rtl/trim_search.sv` against the real-number
model over 82 parts whose trip points span the trim range and lie past both ends. The expected
code and reject flag come from the definition above, by probing every code of each part's model,
and not from the RTL. A reset test fails on any unknown output. The planted fault
`search_keeps_on_flag1`, a search that keeps a bit when FLAG = 1, must fail that bench.

The flow bench `logic_flow` takes the machine through the kit's stock OpenROAD flow on sky130hd.
It must route with no violation and meet setup and hold at the slow and fast corners with a 5 %
derate. The figures of all four logic rows are in the datasheet's results table.
