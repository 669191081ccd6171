* tidora_phasegen: conversion sequencer from kit gates
* clk rises: the gates open (trk falls), the flash strobes, the shifts land (shm), the sinks start (ramp);
* done or the next clk edge ends the conversion and starts tracking
.subckt tidora_phasegen vdd vss clk rst_n klo khi plo pmid t64 trk trkb ramp clkc sh1 sh2 shm kreg0 kreg1 din clr

* CLOCK INPUT
Xckbuf ck clk vdd vss sg13g2_buf_2

* CONVERSION STATE
* The flip-flop toggles on every clk edge and is cleared by done, so an edge that finds a conversion
* still running ends it (abort) and is not a sampling instant.
Xconv conv ck convn resb vdd vss sg13g2_dfrbpq_1
Xconvn convn conv vdd vss sg13g2_inv_1
Xpmidb pmidb pmid vdd vss sg13g2_inv_1
Xdone doneb rampd pmidb t64 vdd vss sg13g2_nand3_1
Xresb resb doneb rst_n vdd vss sg13g2_and2_1

* TRACKING
* Tracking while no conversion runs; rst_n low holds the gates instead, so the bootstrap capacitors, which
* charge only in hold, are full when tracking starts at reset's release. Tracking from power-up left them
* empty: the first conversion then sampled through the PMOS halves alone and its window was 20.3 ns
* against 16.8 ns at ss_cold (adc lock run). After the NOR, trk takes a buffer and trkb an inverter: one
* inversion apart, as the paths were before reset joined them; the x4 gates drive three sampling gates
* and their bootstraps.
Xrstb rstb rst_n vdd vss sg13g2_inv_1
Xtrkpre trkpre conv rstb vdd vss sg13g2_nor2_1
Xtrk trk trkpre vdd vss sg13g2_buf_4
Xtrkb trkb trkpre vdd vss sg13g2_inv_4
* clears din and the detector whenever no conversion runs, reset included
Xclr clr convn vdd vss sg13g2_buf_1
Xw1 trk vss cparasitic c=4f
Xw2 trkb vss cparasitic c=4f

* FLASH STROBE
* two delay gates keep the strobe >= 0.3 ns behind the sampling instant at ff_cold (0.49 ns there)
Xds1 s1 conv vdd vss sg13g2_dlygate4sd3_1
Xds2 s2 s1 vdd vss sg13g2_dlygate4sd3_1
Xclkc clkc conv s2 vdd vss sg13g2_and2_2
Xw3 clkc vss cparasitic c=3f

* SHIFT
* three more delay gates leave the flash about 1 ns (tt) to decide before the shift, 1.6-1.8 times its
* decision time 5 mV from a threshold at the four corners (flash_check); a later decision still lands in
* the hold before the ramp. shm shifts the mid converter, gates the input's shifts and holds the three ZCD
* outputs low until the ramp.
Xds3 s3 s2 vdd vss sg13g2_dlygate4sd3_1
Xds4 s4 s3 vdd vss sg13g2_dlygate4sd3_1
Xds5 s5 s4 vdd vss sg13g2_dlygate4sd3_1
Xshm shm conv s5 vdd vss sg13g2_and2_2
Xsh1 sh1 klo shm vdd vss sg13g2_and2_1
Xsh2 sh2 khi shm vdd vss sg13g2_and2_1
Xw6 shm vss cparasitic c=4f

* RAMP
* six more delay gates hold the sinks dumped while the shifted bottom plates settle (shm to ramp 2.1 ns at
* tt, 1.4 ns at ff_cold, 3.2 ns at ss_hot): a shift that landed with the ramp made the shifted converter
* ramp slower for its first nanoseconds
Xds6 s6 s5 vdd vss sg13g2_dlygate4sd3_1
Xds7 s7 s6 vdd vss sg13g2_dlygate4sd3_1
Xds8 s8 s7 vdd vss sg13g2_dlygate4sd3_1
Xds9 s9 s8 vdd vss sg13g2_dlygate4sd3_1
Xds10 s10 s9 vdd vss sg13g2_dlygate4sd3_1
Xds11 s11 s10 vdd vss sg13g2_dlygate4sd3_1
Xramp ramp conv s11 vdd vss sg13g2_and2_2
Xw4 ramp vss cparasitic c=4f

* LATE RAMP
* rampd rises after the three pulses are up, so din and done cannot glitch at the start of the ramp; it
* also falls late, which sets the width of the done pulse that clears the conversion flip-flop
Xdr1 r1 ramp vdd vss sg13g2_dlygate4sd3_1
Xdr2 rampd r1 vdd vss sg13g2_dlygate4sd3_1

* LINE LAUNCH
Xplob plob plo vdd vss sg13g2_inv_1
Xdin din rampd plob vdd vss sg13g2_and2_1
Xw5 din vss cparasitic c=2f

* COARSE REGISTER
* open while tracking, when the flash latches hold this conversion's decisions; it closes as trk falls,
* 0.3 ns before the next strobe can change them
Xk0 kreg0 klo trk rst_n vdd vss sg13g2_dlhrq_1
Xk1 kreg1 khi trk rst_n vdd vss sg13g2_dlhrq_1
.ends
