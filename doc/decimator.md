# Sinc3 decimator

The decimator turns the 50 MHz modulator bitstream into 16-bit words at 2 MS/s. It is a third-order CIC filter with a ratio of 25, written in rtl/sinc3_decimator.sv. Three integrators run at the bit rate, and every 25th enabled cycle their last sum goes through three combs, which give the word. The DC gain is 25^3 = 15625, so a bitstream of all ones gives +15625 and one of all zeros gives -15625.

Every register is 16 bits wide and wraps. The integrators overflow freely, but the word never leaves -15625 to 15625, so the combs still give the exact sum. The integrators are a registered chain (each adds the previous stage's register), which keeps every adder path to one 16-bit add at the bit rate. The three combs are one combinational chain, which has a whole 20 ns cycle.

The word formed after the 25n-th enabled bit is the sinc3 sum over bits 25n-75 to 25n-3. Its weights are those of three 25-tap boxcars in series, 73 taps that add up to 15625. The three bits of delay come from the registered integrator chain.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | bit clock, 50 MHz, rising edge |
| rst_n | in | 1 | asynchronous reset, active low, clears every register |
| en | in | 1 | low clears the filter at the next clock edge, high runs it |
| bit_in | in | 1 | modulator output, 1 for +1 and 0 for -1 |
| word | out | 16 | two's complement, full scale +-15625, held until the next word |
| word_valid | out | 1 | high with a word whose whole window was taken after en rose |
| word_strobe | out | 1 | high for one clk cycle with each new word, once in 25 enabled cycles |

## Registers

| Register | Width | Contents |
|---|---|---|
| integ1, integ2, integ3 | 16 | integrators |
| delay1, delay2, delay3 | 16 | the combs' previous inputs |
| phase | 5 | enabled cycles since the last word, 0 to 24 |
| filled | 2 | words formed since en rose, stops at 3 |
| word, word_valid, word_strobe | 16, 1, 1 | outputs |

## Enable and reset

When en is low every register is cleared, as on reset. After en rises the bits before it count as zero, so the first word holds 22 bits of its 73-bit window, the second 47 and the third 72. These three words are flagged invalid (word_valid low), and the fourth is the first full one. The count starts again every time en rises, and after every reset.

## Testbench

bench/decimator/tb_decimator.sv runs the real-number loop model (model/pinsig_model.sv with the ideal parameters of model/ideal/params.svh, seed 7) at the bit clock and feeds its output bit to the decimator. The testbench keeps every bit taken since the filter was last cleared and computes the reference for each word in integers, as the plain weighted sum over its window with the bits before the clear set to zero. At every falling clock edge it compares word, word_valid and word_strobe with the reference, so the three invalid words are checked as partial sums too.

The run has four parts:
- reset asserted between clock edges while en is still unknown, then 200 cycles with en low
- a sine of 0.6 FS with a period of 1000 cycles for 150 words
- en low for 40 cycles in the middle of a word, then a ramp from -0.8 to 0.8 FS for 100 words, which must again start with three invalid words
- rst_n pulsed low between clock edges while en is high, then a sine of 0.3 FS with a period of 700 cycles for 80 words

From the first reset onwards every sample of an output that holds an x or z bit is counted as unknown. `make decimator` (bench/decimator.sh) compiles with `iverilog -g2012` and runs `vvp`, and fails when either fails or a figure line is missing.

| Figure | Limit | Result |
|---|---|---|
| failures (samples that differ from the reference) | at most 0 | 0 |
| words_checked (valid words compared) | at least 100 | 321 |
| unknown_outputs | at most 0 | 0 |

The results are from `make decimator` on commit 72e6a9a, and the sign-off command bench decimator gave the same figures for the rows decimator_bench, decimator_coverage and decimator_reset. The planted fault decimator_count (tests/faults/decimator_count.patch) flags only two words invalid after en rises, and the row decimator_bench failed with 75 failures when it was run on a patched copy of commit 72e6a9a.

## Flow

flow/decimator_flow.sh runs the stock OpenROAD flow scripts in $FLOW_HOME on the sky130hd platform (`make finish`) with flow/config.mk, from synthesis through floorplan, placement, clock tree and routing, into build/decimator_flow (or the sign-off run's own folder). The flow repairs timing at two library corners at once (ss_100C_1v60 and ff_n40C_1v95), with a hold margin of 0.1 ns and a setup margin of 0.2 ns. Timing repair after the clock tree is done in flow/post_cts.tcl, after the SDC is read again, because the port budgets count from the mean clock arrival of the built tree.

flow/constraint.sdc sets the following:
- a 20 ns clock with 0.2 ns setup and 0.05 ns hold uncertainty
- derates of 0.95 early and 1.05 late
- inputs driven by buf_4, 4.0 ns maximum and 0.1 ns minimum input delay
- 10 fF output loads, 4.0 ns maximum and 0 ns minimum output delay

The script then times the final database in a fresh OpenROAD session for each corner, with only that corner's Liberty loaded. The parasitics are extracted with the PDK's maximum RC rules at the slow corner and its minimum RC rules at the fast one. The routing violations are the count that the detailed router reports after its last iteration. The script fails when a stage fails or a figure can't be read.

| Figure | Limit | Result |
|---|---|---|
| drc_violations | at most 0 | 0 |
| setup_slack_slow_ns (ss_100C_1v60, maximum RC) | at least 0 | 5.582 |
| hold_slack_slow_ns | at least 0 | 0.750 |
| setup_slack_fast_ns (ff_n40C_1v95, minimum RC) | at least 0 | 13.627 |
| hold_slack_fast_ns | at least 0 | 0.248 |

These are from `make decimator-flow` on commit 72e6a9a, and the command bench decimator_flow gave the same figures. The synthesised netlist has 893 cells, 121 of them flip-flops, and the placed core is 41 % full (9,604 um2 of cells). The worst setup path at the slow corner runs from integ3 through the three combs into word. The worst hold path is the removal check of rst_n at the slow corner, and at the fast corner the hold-feedback path of a word register.

## CPU time

| Run | Wall time | CPU time |
|---|---|---|
| `make decimator` | 0.3 s | 0.3 s |
| `make decimator-flow` (two threads) | 146 s | 225 s |

The times are from `/usr/bin/time` around each make target on commit 72e6a9a. The flow's stages took 117 s of the wall time by their own log.
