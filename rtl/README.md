# Calibration logic

The logic runs on REF / 2 (62.5 MHz, 16 ns a cycle), divided inside from `ref_clk`. On the rise of pgood
it enables the analog blocks, waits 6 µs for the bias, vcomp and the oscillator, asserts hold, searches the band, releases hold and waits for
lock. It never searches again by itself. A new search, the readouts and the trim are register commands
from the host.

pgood is filtered after its synchroniser. Its rise is passed at once, so the sequence starts without
delay. A low is passed only once it has lasted 64 logic cycles (1.0 µs), and it then drops en and returns
the sequencer to idle. Shorter lows change nothing.

| File | Contents |
|---|---|
| pll_logic.sv | top level: clock divider, sequencer, band search, registers, lock and unlock flags |
| tap_counter.sv | TAP edge counter with its start, stop and done handshake |
| lock_detect.sv | up and dn samples on delayed REF and TAP edges, 256 clean cycles for lock |
| trim_rule.sv | slope trim from the four readout counts |
| sync2.sv | two-flop synchroniser |
| edge_delay.sv | two sky130_fd_sc_hd__dlygate4sd3_1 cells, about 1 ns at tt (synthesis only) |
| sim/edge_delay.sv | behavioural 1.0 ns delay with the same ports (simulation only) |
| cosim/pll_logic_cosim.sv | wrapper for ngspice d_cosim, one input and one output vector |
| bench/ | testbenches run by `python3 -m pllbench.logic`, and ramp_judge_tb.sv, which the model bench runs on recorded edges |

Synthesise `edge_delay.sv` with the other sources and never `sim/edge_delay.sv`. Simulate with the
opposite choice. Yosys reads the synthesis set with `read_slang` after `read_liberty -lib` of the
sky130_fd_sc_hd library, so the two delay cells are known.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 125 MHz reference, divided by 2 for the logic clock |
| tap | in | 1 | VCO / 64, asynchronous until lock |
| up, dn | in | 1, 1 | detector outputs from the analog top level's pins up and dn, sampled for lock detection |
| rst_n | in | 1 | asynchronous reset, active low |
| pgood | in | 1 | supplies good, synchronised and filtered; its rise starts the sequence, a low of 64 cycles returns to idle |
| preset_slope, preset_capsel, preset_tail | in | 4, 2, 3 | loaded into the slope, capsel and tail registers in the first logic cycle after reset; a new part uses slope code 0, capsel 3 and tail code 4 |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register bus, written on the rising edge of the logic clock |
| reg_rdata | out | 8 | read data, combinational from reg_addr |
| band, tail, slope, capsel | out | 5, 3, 4, 2 | codes to the analog blocks, registered |
| en | out | 1 | analog enable |
| hold | out | 1 | hold the control voltage at 0.9 V, registered with the codes so both change together |
| lock | out | 1 | lock flag |
| unlock | out | 1 | sticky loss-of-lock flag |

The preset inputs must be stable from reset until the first logic cycle after it, so a trimmed part
searches at its own slope code.

## Registers

| Address | Name | Bits | Access | Function |
|---|---|---|---|---|
| 0x0 | control | 0 | W | start a band search (self-clearing) |
| | | 1 | W | readout cold: count at slope codes 0 and 15, stored as the cold pair |
| | | 2 | W | readout hot: the same, stored as the hot pair |
| | | 3 | W | trim from the stored pairs |
| | | 4 | R/W | manual codes: at power-up skip the search and use the band register as written |
| | | 7 | R | busy (a search, readout or trim in progress) |
| 0x1 | band | 4:0 | R/W | band code, written by the search; a write also lifts the bar on lock after a failed search |
| 0x2 | tail | 2:0 | R/W | tail code |
| 0x3 | slope | 3:0 | R/W | slope code, written by a trim that succeeds |
| 0x4 | capsel | 1:0 | R/W | compensation segments |
| 0x5 | status | 0 | R | lock |
| | | 1 | R, W1C | unlock, sticky; write 1 to clear |
| | | 2 | R | search done |
| | | 3 | R | search failed, cleared only when a search starts |
| | | 4 | R | trim done |
| | | 5 | R | trim failed |
| | | 6 | R | readout done |
| | | 7 | R | busy |
| 0x6 to 0x8 | count | 23:0 | R | count of the last window (search, readout or lock monitor), low byte first |
| 0x9 | select | 1:0 | R/W | readout shown at 0xA to 0xC: 0 cold at code 0, 1 cold at 15, 2 hot at 0, 3 hot at 15 |
| 0xA to 0xC | readout | 23:0 | R | the selected readout count, low byte first |

Other addresses read 0. Every write to control also writes bit 4, so keep the manual bit in command
writes. Search and readout commands are taken only once the sequencer is tracking (after
the power-up search) and never while another runs. A trim is taken whenever no search, readout or trim runs.
While locked the count registers change every 8.2 µs with the lock monitor, so read them as a block
once they are still or after a command.

## Band search

Band code 0 is the highest frequency. The search is binary, MSB first, with hold asserted. Each step
sets the trial code, waits 0.5 µs (32 cycles) and counts TAP over 512 cycles, so 4.0 GHz counts 512 and
one count is 7.8125 MHz. A bit is kept when the count is above 512. One more window counts c + 1 (it is
the last trial already when bit 0 was dropped, and band 0 itself is counted when no bit was kept), and
the band whose count is nearer 512 is kept, c on a tie. When no bit was kept, band 1 was the last trial,
so its count is kept and band 0 is compared with it in the extra window in the same way (band 0 on a tie).
A final count more than 6 from 512 sets search failed. Hold is then released and the lock detector
started, whether or not the search failed.

## Counting windows

Every window is timed on the logic clock. The counter runs on TAP. Its start and stop cross through
two-flop synchronisers, and done returns the same way. The counter's done resets high and falls when the
counter has seen the start and cleared its count. Each window is armed when the logic sees done high
after the window's start, and the start counts as acknowledged only when done then falls. A done that is
already low at the start belongs to an earlier window whose counter stopped, and it is never taken as an
acknowledgement, because that counter still holds the old count. A window whose done does not return within
16 cycles of its end, or whose counter never acknowledged its start, reads 0. A stopped or slow TAP
therefore gives a zero or low count and a failure flag, never a hang, and a count never includes edges
from before its window.

## Lock detection

The detector's up and dn are sampled 1 ns after each REF rising edge and 1 ns after each TAP rising
edge. In lock both read low, because both pulses end with the 420 ps reset pulse. Lock rises after 256
REF cycles with every sample low, and drops at the first high sample.

The TAP-edge sample is there because the REF-edge sample alone never sees FB leading. dn then rises
before REF and always ends with the reset pulse that REF starts, so it is low at REF + 1 ns whatever the
lead. With only the REF-edge sample, a loop with the pump off and the oscillator 5.7 MHz above target
reads as locked, and a 20 MHz step upward in lock is seen only after 1.5 µs.

While tracking, the lock monitor also counts TAP over 512-cycle windows. A count more than 6 from 512
(or a window that reads 0) drops lock, so a stopped divider is flagged even though up and dn stay quiet.

Unlock is set whenever lock falls, except when the fall is caused by a search or readout command from
the host. A detector miss, a bad monitor window, a band write that moves the loop and a pgood low of 64
cycles all set it. It stays set until you write 1 to status bit 1.

After a failed search, lock is held low even when the loop settles, and search failed stays set. Lock is
released when you write the band register or when the logic starts from manual codes at power-up. The bar
does not apply after a search that succeeds, so the normal path locks as soon as the detector does.

## Readout and trim

A readout asserts hold, sets slope code 0, waits 0.5 µs, counts TAP over 65,536 cycles (61.035 kHz a
count, 4.0 GHz reads 65,536), then does the same at code 15, restores the slope register and releases
hold. Run the cold readout at the cold end and the hot readout at the hot end. Take both readouts in the same
band, within one power-up, with the loop tracking from one temperature end to the other. A new power-up
searches the band again, and readouts from two bands give a wrong code that misses the drift limit.

The trim takes the drift (hot minus cold) at codes 0 and 15, interpolates it linearly and keeps the code
from 0 to 15 where it is nearest zero. An exact tie between two codes goes to the even one. The trim
fails if any count is outside 0.85 to 1.15 times 65,536 (below 55,706 or above 75,366), or if the drift
predicted at the chosen code exceeds 10 MHz (2,457 counts times 15 codes). After a failure the slope
register keeps its value.

## Timing

The logic has five clocks. Treat them as asynchronous groups, because every signal between them
crosses through `sync2` or is held still while a synchronised flag says it may be read.

| Clock | Source | Period |
|---|---|---|
| ref_clk | input | 8 ns |
| clk | register `clk` in pll_logic, ref_clk / 2 | 16 ns |
| tap | input, asynchronous | 13.6 ns at 4.7 GHz, the dividers' limit |
| ref_late | ref_clk through edge_delay | 8 ns |
| tap_late | tap through edge_delay | as tap |

The TAP count (tap_counter's `count`, 18 bits) is read on clk only after done has crossed, at least two
clk cycles after it last changed, so give it a false path or a 16 ns max delay. The delay cells must
keep their 0.7 to 2.0 ns: they set where up and dn are sampled, and no timing path runs through them.

## Testing

`python3 -m pllbench.logic --folder DIR` compiles the benches with Icarus and runs every case, the trim
rule against `pllbench.measure.trim` on the cases in `tests/cases/logic/trim_rule.txt`, and the reset
test. `--quick` runs a short subset. After changing `measure.trim`, rewrite the case file with
`python3 -m pllbench.logic --write-cases`.

## d_cosim

`cosim/pll_logic_cosim.sv` wraps the logic in one 28-bit input vector and one 26-bit output vector, with
the bit map in its header. Compile it with the simulation sources:

```
iverilog -g2012 -o pll_logic_cosim.vvp -s pll_logic_cosim sync2.sv tap_counter.sv lock_detect.sv \
    trim_rule.sv pll_logic.sv sim/edge_delay.sv cosim/pll_logic_cosim.sv
```

and use it as `.model logic d_cosim simulation="ivlng" sim_args=["pll_logic_cosim.vvp"]`. Note that
d_cosim takes each vector's nodes most significant bit first, so list the inputs as bit 27 down to bit 0
and the outputs as bit 25 down to bit 0. `cosim/bit_order.sv` has the same vectors, counts rising edges
of input bit 0 on output bits 0 to 15 and echoes input bits 18 to 27 on output bits 16 to 25, so you can
check a deck's node order with it.

ngspice goes on after a wrong vvp path ("Unable to open input file") or a wrong node count ("mismatched
XSPICE/co-simulator input counts") and exits 0, so the bench fails on either message in the log. Drive
rst_n high and then low at the start, because an output that is unknown in Icarus reads 0 through the
dac_bridge.
