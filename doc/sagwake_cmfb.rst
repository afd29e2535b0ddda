sagwake_cmfb
============

Design
------

The CMFB is a Senderowicz switched-capacitor loop on cap_cmim. Cc (C1, C2) connects each output to vcmfb and holds vcm - vbn. Each side has a refresh capacitor Cs (C3, C4) that is charged between vcm and vbn in p1 and placed across its Cc (output to vcmfb) in p2. The charge exchange moves the voltage on Cc toward vcm - vbn by a quarter per period, so in steady state the output common mode is vcm plus the difference between the balanced vcmfb and vbn. That difference is under 0.1 mV across the corners without mismatch (cm_loop, below), and its spread over mismatch is in the common-mode spread note.

The plate that goes to vcm or to an output uses transmission gates (MA to MD per side), because it sits at mid-rail. The plate that goes to vbn or vcmfb sits near 0.2 to 0.3 V and uses single NMOS switches (ME, MF). The precharge switch MP forces vcmfb to vbn while pre is high. pre also holds p1 high, so during the precharge the stage resets the outputs to vcm and Cc is charged to vcm - vbn. The first amplify phase after wake-up then starts with vcmfb at vbn and Cc at its final value.

The first output's common mode is set by two errors, which both scale with the OTA's current imbalance at vcmfb = vbn. The imbalance flows through the output reset switches in p1, and in p2 vcmfb must move to its balanced value, which moves the outputs by the change times (Cc + Cs + Cgate)/(Cc + Cs) with Cgate the sink gate capacitance on vcmfb. The OTA is therefore built to balance at vcmfb = vbn, not only to have a large CMFB range. Every sink of the OTA is on vcmfb, and its 30 sink units of 7/1.4 um give 294 um2 of gate area on vcmfb (Cgate about 3 pF, an estimate from the gate area, not measured by the testbenches). Cc and Cs are sized against that, and they are also part of each output's load in the amplify phase, where vcmfb is a virtual ground for differential signals, so they cost settling time.

The switches are minimum length. MP and the NMOS switches on vcmfb are 0.5 um wide to keep their charge injection onto vcmfb small. Bulks are vss for NMOS and vdda for PMOS.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - vdda, vss
     - Analog supply and ground
   * - outp, outn
     - OTA outputs
   * - vcmfb
     - Output to the OTA's CMFB sinks
   * - vcm
     - Common-mode reference
   * - vbn
     - Precharge level of vcmfb, from the bias replica
   * - p1, p1b, p2, p2b
     - Phases and complements
   * - pre
     - Precharge, high while waking up

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Value at tt, ss_cold, ff_hot (cm_loop)
   * - C1, C2 (Cc)
     - cap_cmim 9 by 9 um
     - 123, 135, 111 fF
   * - C3, C4 (Cs)
     - cap_cmim 6.5 by 6.5 um
     - 64, 71, 58 fF
   * - MA, MC (n, p)
     - NMOS 1/0.13 um
     - Transmission gate, NMOS half
   * - MB, MD (n, p)
     - PMOS 2/0.13 um
     - Transmission gate, PMOS half
   * - ME, MF (n, p)
     - NMOS 0.5/0.13 um
     - Switches at vbn and vcmfb
   * - MP
     - NMOS 0.5/0.13 um
     - Precharge, vcmfb to vbn

Results
-------

The figures below are from the schematics, run with `signoff sim signoff/sagwake.toml cmfb_step --schematic --corner tt,ss_cold,ff_hot -j 2`. The bench (benches/blocks/cmfb_step.sp) wakes up the analog stage and runs nine amplify phases:

- sagwake_stage (sagwake_core and sagwake_bias in the network of sagwake_switch and sagwake_caps) with sagwake_phase and 1 pF per side
- supplies through 0.5 ohm, ramped from 0 V, the reference through 500 ohm with 5 pF, the inputs through 500 ohm
- a held 0.25 V differential input, so that every amplify phase steps the outputs from vcm to 0.5 V differential
- pwr_en and pre rising at 20 ns and pre falling just after the phi1 edge at 1010 ns, so that pre is high for about 1 us before the 2 MHz clocks take over

The common-mode error is (outp + outn)/2 - vcm, taken 2 ns before the end of each phase. The slewing figures compare the common mode with its own value at the end of the same amplify phase, and give the largest over the nine amplify phases.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vcmfb - vbn at the end of the first amplify phase (mV)
     - -0.02
     - -0.07
     - -0.05
   * - Common-mode error at the end of the first sample phase (mV)
     - 0.10
     - 0.19
     - 0.05
   * - Common-mode error, first output after precharge (mV)
     - -1.12
     - -1.35
     - -1.68
   * - Common-mode error, third output (mV)
     - -0.19
     - -0.49
     - -0.11
   * - Common-mode error, ninth output (mV)
     - 0.62
     - 0.20
     - 1.25
   * - Largest common-mode excursion while slewing (mV)
     - 2.2
     - 2.9
     - 3.5
   * - Time of that peak after the amplify edge (ns)
     - 0
     - 5
     - 9
   * - Common-mode deviation 50 ns after the amplify edge (mV)
     - 0.05
     - 0.06
     - 0.09

Without mismatch the balance error is under 0.1 mV, so every output lies within 1.7 mV of vcm. Since the OTA's sinks carry more than its whole tail, no branch cuts off in a full-scale step, and the common mode moves by at most 3.5 mV while the outputs slew (the OTA note).

The continuous-time common-mode loop of the amplify phase is run with `signoff sim signoff/sagwake.toml cm_loop --schematic --corner tt,ss_cold,ff_hot` (benches/blocks/cm_loop.sp), and these figures are also from the schematics. The bench breaks the loop at vcmfb:

- sagwake_ota on sagwake_bias, with the OTA inputs at vss through 100 ohm
- Cc and Cs as cap_cmim of this cell's sizes, from each output onto a return node loaded by a copy of the OTA's sink gates (M9 and M11, drains at the folding-node level)
- 1.45 pF more per side to ground, for the 1 pF load, the OTA's drains and the feedback network
- the return node's DC from a source at vbn plus the output common-mode error through 1 GH, which stands for the charge on Cc, and the DC of vcmfb from the return node through 1 GH

The loop gain is -v(return)/v(vcmfb). The same run reads one Cc and one Cs at 1 MHz for the table of sizes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vcmfb - vbn at balance (mV)
     - -0.01
     - -0.07
     - -0.04
   * - Common-mode loop gain at 1 kHz (dB)
     - 57.7
     - 58.9
     - 54.5
   * - Common-mode unity gain (MHz)
     - 21.8
     - 20.5
     - 20.5
   * - Common-mode phase margin (deg)
     - 87.0
     - 86.7
     - 87.3

The loop testbench, which uses the stage's own network, gives the common-mode phase margin on the extracted core in the README.

Supply step
-----------

Between refreshes vcmfb sits on a divider, Cc and Cs to the outputs against the sink gates to
ground. When the supply moves the bias, the vcmfb that balances the OTA moves with it, and the
charge that the sink gates take comes through Cc and Cs from the outputs, so the output common
mode moves about four times as far as vcmfb. The refresh then works it off at about 30 % a
period, and vbn, which follows the same bias, sets where it settles.

The testbenches supply_step and supply_step4 (benches/supply_step.sp and supply_step4.sp on
benches/supply_step_run.inc) wake the stage once and run conversions at full-scale alternating
inputs (0.25 V at gain 2 and 0.125 V at gain 4). vdda steps by +50 mV in 10 ns 40 ns into the
amplify phase that ends at 2990 ns, and back 40 ns into the one that ends at 4490 ns, through
the 0.5 ohm line and 100 pF of stage_sources.inc. Each output is taken at the falling edge of
phi2. The post script (benches/supply_step_post.py) compares each output after a step with the
last output before the first step that had the same input sign, and gives its common mode
against vcm, and vcmfb and vbn against their values at that last output. Its rows
(supply_step_cm within 15 mV, supply_step_differential within 0.1 %) take the worst output
after either step.

The figures below are gain 2. With the kept bias they are from ``signoff run
signoff/sagwake.toml`` (extracted core). The earlier bias, with all three mirror units on vbp
(the bias note), was run with ``signoff sim signoff/sagwake.toml supply_step --corner
tt,ss_cold`` on a copy of the project at that bias, also on the extracted core.

.. list-table::
   :header-rows: 1

   * - Output after the step
     - tt, earlier bias
     - tt
     - ss_cold, earlier bias
     - ss_cold
   * - Common mode, first after the step up (mV)
     - 7.81
     - 3.55
     - 7.02
     - 3.32
   * - Common mode, second (mV)
     - 5.43
     - 2.41
     - 4.69
     - 2.14
   * - Common mode, third (mV)
     - 3.74
     - 1.61
     - 3.08
     - 1.33
   * - Common mode, first after the step down (mV)
     - -5.23
     - -2.48
     - -5.37
     - -2.78
   * - Common mode, second (mV)
     - -3.77
     - -1.81
     - -3.85
     - -2.05
   * - Common mode, third (mV)
     - -2.73
     - -1.36
     - -2.80
     - -1.55
   * - vcmfb after the step up (mV)
     - 1.80
     - 0.87
     - 1.99
     - 1.01
   * - vbn after the step up (mV)
     - 1.79
     - 0.86
     - 1.97
     - 1.00
   * - vcmfb and vbn after the step down (mV)
     - within 0.01
     - within 0.01
     - within 0.01
     - within 0.01

vcmfb and vbn move together to within 0.02 mV, so the steady common mode does not depend on the
supply, and every output's error is the divider's transient. At ff_hot the first output after
the step up reads 4.55 mV, and at gain 4 every figure is within 0.05 mV of gain 2's (3.57, 3.32
and 4.57 mV at tt, ss_cold and ff_hot), since the common mode does not depend on the setting.
The differential output stays within 0.014 to 0.020 % of the output before the step at gain 2
and 0.027 to 0.036 % at gain 4. The step down starts from the third output's remainder, so its
first output is smaller than the step up's.

On 30 mismatch samples at tt (``make supply-step-spread``, extracted core) the first output
after the step up lies between -2.4 and 9.0 mV at three sigma about its mean (sigma 1.91 mV),
the first after the step down between -6.2 and 1.0 mV (sigma 1.20 mV), and the largest
differential error reaches 0.018 % at mean plus three sigma. Those spreads carry each sample's
own common-mode offset, which the wake-up spread gives in the common-mode spread note.

Design failures
---------------

The figures in this section are from design-time scratch runs on the schematics of earlier versions, which are not kept.

- With the OTA's first boost amplifier and its later source-follower reference, the balanced vcmfb was 10 to 14 mV from vbn at some corners, and the first output's common mode came out 30 to 77 mV off. The cause was in the OTA (its folding node did not sit at the bias's replica level). It was fixed there, and the CMFB sizes were kept.
- With the OTA's sinks split between vbn and vcmfb and Cc of 200 fF, the first output's common mode spread to 23 mV at mean plus three sigma over mismatch. Every sink moved to vcmfb, and Cc and Cs grew to 600 and 200 fF (the common-mode spread note).
- Cc and Cs of 600 and 200 fF then made up 0.8 pF of each output's 2.2 pF load in the amplify phase, and slowed the differential settling. Once the OTA's sink unit went from 10/2 to a smaller unit at the same W/L (now 7/1.4 um, 294 against 520 um2 of gate on vcmfb), Cc and Cs went down to 123 and 64 fF. On ota_swing at ss_cold, Cc and Cs of 11.5 and 8 um took the settling from 109 to 86 ns at the same OTA currents (scratch runs on the schematics, the OTA note). The first output's common-mode spread over mismatch grew with it, and the bias replica was kept at eight units to hold it (the common-mode spread note).
