cupram model bench, transistor read: CLK to Q on the whole macro, one read of 1 after an idle cycle
* Run by benches/model_bench.py in signoff's run folder ($SIGNOFF_DIR) at each corner, beside the
* model's block decks: header.spice and cells.spice are signoff's ($SIGNOFF_HEADER, with the
* corner's models, temperature and vdd, and $SIGNOFF_NETLIST, with the extracted column and the
* schematic leaves); levels.spice is spice/cupram.spice with its SPICE levels below it
* written out by the script, each leaf that the netlist already defines left out.
* The pins' stimulus, benches/model_read_stim.spice, is typed out by benches/gen_stim.py from
* the schedule in benches/gen_model.py: reset, READY, one idle cycle (edge 3), and the read of
* word 15 (0xFFFF, every other word 0x0000) at edge 4, 90 ns; the address changes on all four
* bits. The script reads the waves (model_read_wave.txt) for the access time, CLK at the pin at
* 50 % to the later of Q0's and Q15's 50 % crossing (near and far column), and for the same
* crossings that the block decks measure (SAE, the word line, SO, the output latches' gate GLS).
.include header.spice
.include cells.spice
.include levels.spice

VVDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
.include model_read_stim.spice

* the whole-macro decks' one set of solver options, and the access bench's 200 ps maximum step
.include macro_options.spice

.control
set num_threads=1
save v(vdd) v(clk) v(ready) v(xdut.vddp) v(xdut.sae) v(xdut.wlen) v(xdut.strobe) v(xdut.gls)
+ v(xdut.wl15) v(xdut.xarr.xcol0.bl) v(xdut.xarr.xcol0.blb) v(xdut.xarr.xcol15.bl)
+ v(xdut.xarr.xcol15.blb) v(xdut.so0) v(xdut.so15) v(q0) v(q15)
tran 10p 102n 0 200p
let tend = time[length(time)-1]
if tend < 101.9e-9
  echo "ERROR: the transient stopped early"
  quit 3
end
linearize
rusage all
wrdata model_read_wave.txt v(vdd) v(clk) v(ready) v(xdut.vddp) v(xdut.sae) v(xdut.wlen)
+ v(xdut.strobe) v(xdut.gls) v(xdut.wl15) v(xdut.xarr.xcol0.bl) v(xdut.xarr.xcol0.blb)
+ v(xdut.xarr.xcol15.bl) v(xdut.xarr.xcol15.blb) v(xdut.so0) v(xdut.so15) v(q0) v(q15)
quit 0
.endc
.end
