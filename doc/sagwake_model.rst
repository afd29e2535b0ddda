sagwake_model
=============

Design
------

sagwake_model (model/sagwake_model.sv) is a real-number SystemVerilog model of the whole stage for chip simulations. Its analog ports are reals and its control ports are logic, and it runs the sequencer's own RTL (rtl/sagwake_seq.sv) for pwr_en, pre and ready. It steps its state every 0.1 ns and reads as the stage's equations:

- The phases are made as in the phase drivers: p1 is phi1 or pre, p1d falls a delay after p1, and p2 is phi2 while neither pre nor p1d is high.
- While p1d is high, the charge on Cs and Cf follows the differential input with the time constant Ron Cs.
- While p1 is high, the outputs are reset to vcm with the time constant Ron CL.
- In p2, with the bias started, the differential output settles toward G Vin + Vos/beta (1 + 1/(A0 beta))^-1, where beta = Cf/Cnode and G = (Cs + Cf)/Cf (1 + 1/(A0 beta))^-1. Cnode is the whole summing node (Cs, Cf and the OTA input). The settling is a single pole with tau = 1/(2 pi fu beta), limited to a slew rate of 2 Islew/(CL + Cf (1 - beta)).
- The output common mode settles toward vcm plus the core's common-mode offset with the same tau.
- The bias counts as started once pwr_en has been high for the bias start time. Before that the OTA does not drive its outputs.

Left out are the output swing limits, the OTA's gain compression at large swing, charge injection, noise, and the loading of the CMFB capacitors on the slew rate. The model is therefore linear by construction, and it slews a little faster than the transistors. Neither changes a settled output within full scale, which is what the model is judged on.

Every parameter defaults to zero, and the model stops at time zero if one that must be positive is missing, so a parameter cannot be left at a guessed value.

Parameters
----------

The model testbench (``model``, benches/model_bench.py) runs the block testbenches below at its corner, on the same netlists that signoff gives it (the drawn core extracted, the rest from schematics), and derives the parameters from their figures. It then runs the model in Icarus and the whole stage on transistors with the same clocks, wake-up and input levels. The values are from ``make linearity`` (``signoff sim signoff/sagwake.toml linearity --corner tt,ss_cold,ff_hot -j 3``), which runs the same code.

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
     - tt
     - ss_cold
     - ff_hot
   * - A0_VV
     - ota_ac, gain_db
     - 1515
     - 1564
     - 1130
   * - UNITY_HZ (MHz)
     - ota_ac, unity_mhz
     - 43.7
     - 34.3
     - 49.9
   * - SLEW_A (uA)
     - model_core, output current with the inputs 0.4 V apart, smaller polarity
     - 29.9
     - 18.5
     - 44.6
   * - CS_F, CF_F (fF)
     - caps, mean of both sides
     - 398.8
     - 438.1
     - 359.6
   * - CNODE_F (fF)
     - model_core, summing node at 1 MHz with the outputs and vcm held
     - 1019.1
     - 1082.8
     - 956.8
   * - CLOAD_F (pF)
     - the testbench's load and the stage's wire estimate, read from their netlists
     - 1.02
     - 1.02
     - 1.02
   * - RON_OHM
     - switch_ron, at mid-rail
     - 394
     - 3933
     - 154
   * - OFFSET_V (uV)
     - model_core, output at zero input times beta
     - 0.74
     - 0.53
     - 0.94
   * - CM_OFFSET_V (mV)
     - model_core, output common mode against vcm
     - -0.010
     - -0.398
     - 0.397
   * - BIAS_START_NS
     - bias_start, settle_ns
     - 195.9
     - 225.1
     - 179.0
   * - P1D_DELAY_NS
     - phase, p1d_fall_ns
     - 2.70
     - 3.85
     - 2.09

model_core (benches/model_core.sp) is built on the frozen amplify-phase fixture of ota_ac. It adds a third copy of the network and OTA whose inputs, outputs and vcmfb are held by sources at the clocked copy's DC, so that the summing node and the output current can be measured directly.

Agreement with the transistors
------------------------------

The stage is woken with en just after a phi1 edge, and the first output is held at +0.25 V. After it come one level per period: -0.25, 0.125, -0.125, 0.05, -0.05 and 0 V. Both sides are sampled at every phi2 falling edge from the first one after ready. The testbench first checks that both sampled the same level and then prints the largest difference of the differential output as error_mv, for the row model_agreement. Figures from ``make linearity``, model against extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - error_mv (limit 3)
     - 0.180
     - 0.151
     - 0.431
   * - Error of the wake-up's first output (mV)
     - 0.180
     - 0.151
     - 0.431
   * - Closed-loop gain of the model
     - 1.9966
     - 1.9968
     - 1.9953
   * - Enable to ready, model and stage (ns)
     - 1220, 1220.3
     - 1220, 1220.5
     - 1220, 1220.2

The largest difference is at full scale at every corner, and the model's output is always the larger in magnitude. At ff_hot the stage's gain is 0.08 % below the model's. The difference is linear in the input, since the stage's own nonlinearity is under 0.01 %, so it is a gain difference and not compression at full swing. Its cause is not traced, and at 0.43 mV it is well inside the row.

Linearity
---------

``make linearity`` sweeps the input from -0.3 to 0.3 V in 25 mV steps through the model, and runs the transistors at the seven agreement levels and at 0.3 and 0.35 V of both signs, beyond full scale. Gain error is the slope of the best line against 2, fitted through the whole sweep for the model and through the points within full scale for the transistors. Integral nonlinearity is the largest distance from that line, in per cent of the 1 V full-scale output span. Past full scale we give the largest distance of a transistor point from the line, in per cent of the line's value there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain error, model (%)
     - -0.168
     - -0.158
     - -0.235
   * - Gain error, extracted core (%)
     - -0.201
     - -0.185
     - -0.312
   * - Integral nonlinearity, model (%)
     - 0
     - 0
     - 0
   * - Integral nonlinearity, extracted core (%)
     - 0.0030
     - 0.0028
     - 0.0071
   * - Past full scale, 0.3 and 0.35 V, extracted core (%)
     - 0.095
     - 0.076
     - 0.179

No point failed. The model's nonlinearity is zero because the model has no swing limit or gain compression. Its sweep therefore shows only the gain error, and the nonlinearity of the stage is taken from the transistor points. The stage compresses above full scale, most at ff_hot, where the output at 0.35 V is 1.2 mV short of the line. That is the limit of the model's use: past full scale the model overstates the output by up to 1.8 mV (ff_hot, 0.35 V).

Run time
--------

The block runs and the transistor stage need nothing of each other, so the testbench runs them in a pool of four, one ngspice thread each, and the model after them. When it ran them one after another, the planted fault on model_agreement took 14.5 minutes of CI, and the clean-clone CI took 27 min 45 s. With the pool the same CI took 21 min 5 s and the figures were unchanged.

Use in chip simulations
-----------------------

The model testbench prints every block figure and model parameter as a comment line of its log (``# model parameter NAME = value``), and those lines are the parameter set of the model at that corner. The model takes them as module parameters. It has no supply or temperature ports, so a chip simulation picks the parameter set of its corner.
