Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the requirements. Every fault that was found is listed below with the change it led to and the run that covers it. A second review of the plan added the last row. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the Miller currents entering at the cascode sources, the two non-dominant poles form a lightly damped pair near 100 MHz. Where the loop phase reaches -180 degrees the loop gain is about gm(pair device) / (gm(NMOS cascode) + gm(PMOS cascode)), about 0.7 with 20 uA cascodes, while the phase margin at the unity crossing still reads about 80 degrees.
     - high
     - Cascode branches at 50 uA and wide cascodes, so their summed gm is about four times that of one pair device. A gain-margin row of at least 10 dB with 5 pF and 30 pF.
     - Stability bench: loop gain to 1 GHz in both modes, ``pm_deg`` at every unity crossing and ``gain_margin_db`` at every -180 degree crossing (rows phase_margin, gain_margin). The worst figures are 72.4 degrees and 15.6 dB, both at ff_cold. The 10 mV step with 5 pF at ff_cold and ss_hot, outside CI, has not been run yet.
   * - R2
     - With 50 uA sinks under a 60 uA tail, the rising edge at ss_hot slews at about 3 V/us and the sink that takes the whole tail cuts off its cascode.
     - medium
     - Sinks at 80 uA, Miller capacitors of 5.2 pF each (under 12 pF in all at the wcs corner), slew budget 5 V/us.
     - Settle bench prints the slew rate of each edge (row settling, every corner).
   * - R3
     - The readback error of a sample is minus its non-flipping offset. With 0.3 mV sigma of random non-flipping offset, about one sample in ten fails the 0.5 mV readback row, so 30 samples all pass only about one run in twenty.
     - high
     - Budget of 0.15 mV systematic and 0.08 mV sigma for the non-flipping part, and the flipping offset shared out between pair, sinks and mirror.
     - Offset bench prints the non-flipping part of every sample beside its readback error (rows testmode_readback and offset_3sigma, every corner). The run with mismatch turned off on the pair, sinks and mirror has not been made yet.
   * - R4
     - Stack headroom was checked at ff_cold, but heat lowers the thresholds by 60 to 80 mV and raises every Vdsat. The stacks under gn and above gp are tightest at ss_hot and at ff, 105 C, 3.0 V.
     - high
     - Stacks sized at ss_hot. The mirror was widened to a Vdsat near 0.2 V and the cascode gates moved, which took the output-side PMOS cascode from 0.03 V to 0.10 V of margin at ss_hot and 0.3 V out.
     - Gain bench prints Vds - Vdsat of every stacked device (row dc_gain, every corner). The gain bench at ff, 105 C, 3.0 V, outside CI, has not been run yet.
   * - R5
     - The Monticelli loop keeps the output PMOS near 0.7 of its quiescent current at 0.3 V out, so the output NMOS sinks about 250 uA there, not 190 uA.
     - medium
     - Output NMOS of 60 um / 0.5 um, saturated at 0.3 V and 200 uA at ss_hot.
     - Gain bench at vout = 0.3 V prints the output NMOS current and its Vds - Vdsat (row dc_gain).
   * - R6
     - The noise budget left out the gate switches and 105 C. The conducting gate switch is in series with the input, and the figure rises with temperature.
     - medium
     - Gate switches under 1 kOhm over the input range, the bench's source resistor noiseless.
     - Noise bench prints its largest contributors (stretch row noise_10k, every corner).
   * - R7
     - gb_core holds NMOS devices in its gate transmission gates but had no vss port, so their bulks float and the drawn core cannot match in LVS.
     - medium
     - vss added to gb_core and to its instance in gb_amp.
     - Every bench drives vss as a named net. LVS of the drawn core is pending with the layout.
   * - S1
     - Stability judged at one unstated input level. At 0.2 V in the output NMOS carries about 250 uA near triode and the floating control moves its current, which changes the damping of the non-dominant pair, while the low-output transient benches use 20 pF.
     - medium
     - None needed in the circuit. The stability bench measures both modes at 0.2, 1.0 and 1.6 V in, at 5 pF and 30 pF.
     - Stability bench, every corner (rows phase_margin and gain_margin hold the worst of the six cases).
