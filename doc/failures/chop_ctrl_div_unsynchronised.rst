div loaded into the count straight from its pins
================================================

In the first form of chop_ctrl, div selected the half-period's count through a case statement that read the pins themselves, and the divider loaded that count at every phase change. div is asynchronous to clk, so a change that fell close to a loading edge reached the nine count flip-flops with no synchroniser. Timing the synthesised netlist of that form against flow/chop_ctrl.sdc (`report_checks -from [get_ports div*]` on the 1_2_yosys.v of `make synth` in the stock flow) ends every path from div at count[0] to count[8]. The constraint bounds those paths to 20 ns and they meet it, so the timing figures alone do not show the hazard. A flip-flop left metastable there can load a count that is none of the four, and that half-period is then lost to the ADC.

Cause. ena and chop_en had their two-stage synchronisers, but div was taken for a static pin, although a change of div is allowed while the block chops and takes effect at the next phase change.

Fix. div passes the same two stages as ena and chop_en (div_meta on the rising edge, div_sync on the falling edge, both reset to 1), and the count is decoded from div_sync. Because the latency equals that of ena and chop_en, the first half-period after a release or a start still takes the div set before it. A change takes effect at the first phase change at least two rising edges of clk after it. The two bits are synchronised separately, so a change of both bits that straddles a loading edge can load, once, the count of one new bit and one old one, which is one of the four counts. The logic bench's div_change cases pass with the synchroniser in place (`signoff sim signoff/dunlin_bridge.toml logic`).
