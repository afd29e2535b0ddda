sagwake_model
=============

Design
------

sagwake_model (model/sagwake_model.sv) is a real-number SystemVerilog model of the whole stage for chip simulations. Its analog ports are reals and its control ports are logic, and it runs the sequencer's own RTL (rtl/sagwake_seq.sv) for pwr_en, pre, ready, g4 and gain4_out. It is event-driven. The state is computed in closed form from one event to the next, with no fixed time step, and it runs in Icarus (``iverilog -g2012``) and in Verilator 5 (``--binary --timing``).

The phases are made as in the phase drivers: p1 is phi1 or pre, p1d falls a delay after p1, and p2 is phi2 while neither pre nor p1d is high. The gain setting is the sequencer's g4, taken at each phi1 rising edge, and gain4_out reports it for each output as in the circuit.

Each side's eight units are split into Cs (4 units), Cf (2 units) and Cx (2 units). All of them sample the input, and the setting decides where Cx goes in phase 2:

.. list-table::
   :header-rows: 1

   * - Setting
     - Cx in phase 2
     - Feedback capacitor Cfb
     - Feedback factor beta
     - Ideal gain
   * - gain 2 (g4 low)
     - around the OTA
     - Cf + Cx
     - (Cf + Cx)/Cnode
     - (Cs + Cf + Cx)/(Cf + Cx)
   * - gain 4 (g4 high)
     - to vcm
     - Cf
     - Cf/Cnode
     - (Cs + Cf + Cx)/Cf

Cnode is the whole summing node in phase 2 (Cs, Cf, Cx and the OTA input).

Equations
---------

The model keeps three quantities: the differential input held on the capacitors (Vs), the differential output (Vd) and the output common mode (Vc). From the last event at t0, with dt = t - t0:

- While p1d is high, the capacitors follow the differential input Vin::

      Vs(t) = Vin + (Vs(t0) - Vin) exp(-dt / (Ron Cs))

- While p1 is high, the outputs are reset to vcm::

      Vd(t) = Vd(t0) exp(-dt / (Ron CL))
      Vc(t) = vcm + (Vc(t0) - vcm) exp(-dt / (Ron CL))

- In p2, with the bias started, the differential output settles toward its target Vt as a single pole with a slew limit::

      Vt  = ((Cs + Cf + Cx)/Cfb Vs + Vos/beta) / (1 + 1/(A0 beta))
      tau = 1 / (2 pi fu beta)
      SR  = 2 Islew / (CL + Cfb (1 - beta))

  With e0 = Vt - Vd(t0) and s its sign, the output ramps while the error is larger than SR tau and then follows the exponential tail, which starts with the same slope::

      tr    = (|e0| - SR tau) / SR                  (zero where |e0| <= SR tau)
      Vd(t) = Vd(t0) + s SR dt                      for dt <= tr
      Vd(t) = Vt - s SR tau exp(-(dt - tr) / tau)   for dt > tr, and Vt - e0 exp(-dt/tau) where tr is zero

  The common mode settles toward vcm plus the core's common-mode offset with the same tau, without a slew limit.

- Otherwise the outputs hold. The bias counts as started once pwr_en has been high for the bias start time, and before that the OTA does not drive its outputs.

The closed form depends on the state at t0 alone, so evaluating it at any number of points in between gives the same trajectory.

Events and refresh
------------------

The state is brought up to date at every change of p1, p1d, p2, pwr_en, the bias start, g4, inp, inn and vcm. Each update first advances the state under the conditions held since the last one, and then takes the new conditions and inputs. The input is held constant between its changes, which is exact for a stepped input. A testbench that drives a smooth waveform must step it finely enough for its band, and every step costs one update.

Between events, outp and outn are recomputed every REFRESH_NS (5 ns by default) while any of the three quantities is more than 1 uV from its target, and not at all once everything has settled. We chose this form for three reasons:

- phi2 falling is an event, so the output at the end of the amplify phase is the exact closed-form value, and it is held until phi1 rises.
- A 5 ns refresh draws the slew ramp as a straight line and the tail in two to four points per time constant (tau is 9.8 ns at gain 2 and 19.6 ns at gain 4 at tt), which is close enough to the transistor waveform for plots. A smaller REFRESH_NS gives a smoother curve at the cost of run time.
- Once settled within 1 uV the model is silent, so a settled stage costs nothing between edges.

A reader in the very time step of an edge can still see the value of the last refresh, up to REFRESH_NS old. The model testbench therefore reads 1 ps after phi2 falling, when the model holds the exact value.

Left out are the output swing limits, the OTA's gain compression at large swing, charge injection, noise, and the loading of the CMFB capacitors on the slew rate. The model is therefore linear by construction, and it slews a little faster than the transistors. Between p1d falling and phi2 rising the transistor outputs move apart by about half the input and against the coming output (0.12 V at full scale at gain 2 in the tt run below), while the model holds them at the reset value. None of this changes a settled output within full scale, which is what the model is judged on.

Every parameter defaults to zero, and the model stops at time zero if one that must be positive is missing, so a parameter cannot be left at a guessed value.

Parameters
----------

The model testbench (``model``, benches/model_bench.py) runs the block testbenches below at its corner, on the same netlists that signoff gives it (the drawn OTA and CMFB extracted, the rest from schematics), and derives the parameters from their figures. It then runs the model in Icarus and the whole stage on transistors with the same clocks, wake-up, input levels and gain4. The values below are from ``signoff sim signoff/sagwake.toml model --corner tt`` with the capacitor split and the bias of the common-mode issue in place.

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
     - tt
   * - A0_VV
     - ota_ac, gain_db
     - 1609
   * - UNITY_HZ (MHz)
     - ota_ac, unity_mhz
     - 41.0
   * - SLEW_A (uA)
     - model_core, output current with the inputs 0.4 V apart, smaller polarity
     - 29.4
   * - CS_F (fF)
     - caps, csp_ff and csn_ff, mean
     - 398.8
   * - CF_F, CX_F (fF)
     - caps, cfp_ff and cfn_ff, cxp_ff and cxn_ff, means
     - 199.4, 199.4
   * - CNODE_F (fF)
     - model_core, summing node at 1 MHz with the outputs and vcm held
     - 1018.5
   * - CLOAD_F (pF)
     - the testbench's load and the stage's wire estimate, read from their netlists
     - 1.02
   * - RON_OHM
     - switch_ron, at mid-rail
     - 394
   * - OFFSET_V (uV)
     - model_core, output at zero input at gain 2 times beta
     - 0.75
   * - CM_OFFSET_V (mV)
     - model_core, output common mode against vcm
     - 0.053
   * - BIAS_START_NS
     - model_bias, settle_ns
     - 283.9
   * - P1D_DELAY_NS
     - model_phase, p1d_fall_ns
     - 2.76

model_bias and model_phase are short runs on the fixtures of the bias_start and phase testbenches (benches/bias_step.inc and benches/blocks/phase_fixture.inc): the enable step of the bias with its wake-up load over 5 us, and the phase drivers with their loads over two periods. They printed the same figures as the full testbenches at the three corners (195.9, 225.09 and 178.97 ns, and 2.69, 3.84 and 2.08 ns at tt, ss_cold and ff_hot, ``signoff sim`` of both on a scratch configuration naming them, with the earlier bias), and model_bias gives 283.9 ns at tt as bias_start does with the present one at about a tenth of the run time, which the full testbenches spend on the slow supply ramp and on the gain-phase checks.

model_core (benches/model_core.sp) is built on the frozen amplify-phase fixture of ota_ac at gain 2. It adds a third copy of the network and OTA whose inputs, outputs and vcmfb are held by sources at the clocked copy's DC, so that the summing node and the output current can be measured directly. In that copy every bottom plate ends on an AC ground (Cs and, at gain 4, Cx on vcm, Cf and, at gain 2, Cx on the held outputs), so node_ff is Cs + Cf + Cx + the OTA input and wiring in either setting. At tt the units give 797.7 fF of it and the OTA input and wiring the other 221.4 fF.

Agreement with the transistors
------------------------------

The stage is woken with en just after a phi1 edge, and the first output is held at +0.25 V. After it come one level per period at gain 2: -0.25, 0.125, -0.125, 0.05, -0.05 and 0 V. gain4 is then raised, together with the next level, in the middle of an amplify phase, so that g4 takes it at the phi1 edge that starts that sample, and seven levels follow at gain 4 within its 0.125 V full scale: 0.125, -0.125, 0.0625, -0.0625, 0.025, -0.025 and 0 V. Both settings run in one transient of 8.55 us. Both sides are sampled at every phi2 falling edge from the first one after ready. For each output the testbench checks that both sampled the same level and that the gain4_out of both reports the setting that was asked for, and a mismatch fails the testbench. It prints the largest difference of the differential output over the gain-2 outputs as error_mv (row model_agreement) and over the gain-4 outputs as error_gain4_mv (the project's own row at gain 4, also 3 mV).

Figures from ``signoff sim signoff/sagwake.toml model --corner tt``, model against the stage with the extracted OTA and CMFB and the other blocks from schematics:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - error_mv, gain 2 (limit 3)
     - 0.179
   * - error_gain4_mv, gain 4 (limit 3)
     - 0.343
   * - Error of the wake-up's first output (mV)
     - 0.179
   * - Closed-loop gain of the model, gain 2 and gain 4
     - 1.9968, 3.9873
   * - Enable to ready, model and stage (ns)
     - 1220, 1220.3

The largest difference is at full scale in both settings, 0.036 % of the output at gain 2 and 0.069 % at gain 4, and the model's output is the larger in magnitude at every level but zero. Toward zero input the difference falls faster than the output (0.051 mV at half scale at gain 2, 0.100 mV at gain 4), so part of it grows with the swing. Its cause is not traced. With the split and the present bias, ``signoff run signoff/sagwake.toml`` gave error_mv of 0.179, 0.148 and 0.449 mV and error_gain4_mv of 0.343, 0.275 and 0.671 mV at tt, ss_cold and ff_hot.

Linearity
---------

The record below is from ``make linearity`` on the split array at gain 2, with the bias of the common-mode issue. ``make linearity`` sweeps the input from -0.3 to 0.3 V in 25 mV steps through the model, and runs the transistors at the seven gain-2 agreement levels and at 0.3 and 0.35 V of both signs, beyond full scale. Gain error is the slope of the best line against 2, fitted through the whole sweep for the model and through the points within full scale for the transistors. Integral nonlinearity is the largest distance from that line, in per cent of the 1 V full-scale output span. Past full scale we give the largest distance of a transistor point from the line, in per cent of the line's value there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain error, model (%)
     - -0.158
     - -0.141
     - -0.224
   * - Gain error, extracted core (%)
     - -0.191
     - -0.167
     - -0.304
   * - Integral nonlinearity, model (%)
     - 0
     - 0
     - 0
   * - Integral nonlinearity, extracted core (%)
     - 0.0030
     - 0.0027
     - 0.0076
   * - Past full scale, 0.3 and 0.35 V, extracted core (%)
     - 0.113
     - 0.108
     - 0.191

No point failed. The model's nonlinearity is zero because the model has no swing limit or gain compression. Its sweep therefore shows only the gain error, and the nonlinearity of the stage is taken from the transistor points. The stage compresses above full scale, most at ff_hot, where the output at 0.35 V is 0.19 % short of the line. That is the limit of the model's use past full scale. The same run gave the model's agreement at gain 4 as 0.343, 0.275 and 0.671 mV at tt, ss_cold and ff_hot. The sweep was not repeated at gain 4.

Run time of the testbench
-------------------------

The block runs and the transistor stage need nothing of each other, so the testbench runs them in a pool, one ngspice thread each, and the model after them. The stage run, one of the two longest, is submitted first. The pool has four workers, and MODEL_BENCH_WORKERS sets a smaller one on a shared machine. Before the split, with four workers, the planted fault on model_agreement took 14.5 minutes of CI when the runs went one after another, and the clean-clone CI took 21 min 5 s with the pool against 27 min 45 s without it.

In the tt run above, with two workers and the full phase and bias_start testbenches as block runs, the stage took 190 s, phase 197 s, bias_start 136 s, model_core 113 s and ota_ac 81 s of wall time. In a whole ``signoff run`` with eight jobs the phase and bias_start runs took 412 and 284 s at tt, about as long as the stage, and the testbench ran at three corners twice (its row and the planted fault on it). The short runs model_phase and model_bias, which give the same two figures, now take their place.

The model itself takes well under a second.

Simulation speed
----------------

benches/model_speed.sv runs 1 ms of conversions at tt parameters (2,000 outputs at alternating inputs, every fourth at gain 4) and checks each output against the closed-form settled value and its gain4_out against the setting asked for. ``make model-speed`` runs it on the event-driven model in Icarus and in Verilator and prints the times. We ran the stepped model of commit e30a45e, which steps its state every 0.1 ns, side by side with the event-driven one in one run on the shared 8-core machine, at a load average of about 5::

    git show e30a45e:model/sagwake_model.sv > /tmp/runs/model/speed/old/sagwake_model.sv
    build/venv/bin/python scripts/model_speed.py --out /tmp/runs/model/speed_side \
        --model /tmp/runs/model/speed/old/sagwake_model.sv --model model/sagwake_model.sv

.. list-table::
   :header-rows: 1

   * - Model
     - Simulator
     - Build (s)
     - Run (s)
     - Worst output error (uV)
   * - stepped, 0.1 ns
     - Icarus 13.0
     - 0.02
     - 43.97
     - 1.715
   * - event-driven
     - Icarus 13.0
     - 0.02
     - 0.69
     - 1.715
   * - stepped, 0.1 ns
     - Verilator 5.046
     - 8.96
     - 1.74
     - 1.715
   * - event-driven
     - Verilator 5.046
     - 9.43
     - 0.04
     - 1.715

In Icarus the event-driven model is 64 times faster than the stepped one, and in Verilator 43 times. Both give the same worst error, which is the gain-4 output's remaining settling at phi2 falling. An instrumented copy of the event-driven model counted 78,016 updates in the 1 ms, 65,003 of them refreshes of settling phases, against 10 million steps of the stepped one. Run times on this machine vary with its load, and a second run of the event-driven model alone in Icarus took 0.66 s.

Use in chip simulations
-----------------------

The model testbench prints every block figure and model parameter as a comment line of its log (``# model parameter NAME = value``), and those lines are the parameter set of the model at that corner. The model takes them as module parameters. It has no supply or temperature ports, so a chip simulation picks the parameter set of its corner. REFRESH_NS can be raised where nobody looks at the settling waveform, since only the waveform between edges depends on it.
