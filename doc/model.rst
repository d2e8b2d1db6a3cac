Adler model
===========

The model predicts the locked phases of the three cores from a handful of parameters, so that phase against control, leakage under mismatch and locked phase noise can be read without an hour of transient simulation. It is ``shifter/model.py``, and its parameters come from block simulations in ``shifter/parameters.py`` at the same corner.

Equations
---------

Each core's phase is taken against the reference in a frame turning at 8 GHz. Core k has its own free-running frequency f_k, its fundamental swing A_k per side, and two ring neighbours j. Core 1 alone is pulled by the injected current.

.. code-block:: text

   dtheta_k/dt = 2 pi (f_k - f_ref)
                 + K  sum_j (A_j / A_k) sin(theta_j + pi - theta_k)
                 + [k = 1]  L sin(psi - theta_1)

A locked state has every rate at zero and every eigenvalue of the Jacobian in the left half-plane. Weighting the equations by A_k squared cancels the ring, so the three cores lock only while the weighted mean detuning lies within the ring's lock range A_1^2 L / sum A_k^2, which is L/3 for equal swings. The solver starts Newton's method from the Adler phase of that mean detuning with the other cores 120 degrees behind in turn, checks the eigenvalues, and falls back to a bounded fixed-step integration.

The amplifiers limit, so each path contributes a unit phasor at each harmonic. With S_n the sum of exp(j n theta_k) over the cores, the output phase is the angle of S_3 plus the output path's phase, and the 8 and 16 GHz rejection is |S_3| / (r_n |S_n|), where r_n is the ratio of one path's amplitude at that harmonic to its amplitude at 24 GHz.

The locked phase noise is an estimate. The free-running core follows Leeson's formula, 2 F k T / P (1 + (f_0 / (2 Q df))^2) with F the noise factor against the tank inductor's loss, P = A^2 / (2 R_p) and Q the inductor's. The 24 GHz output follows the reference, 9.54 dB up, inside the lock bandwidth f_L (the ring's lock range times cos(theta_1 - psi)), and the free-running core outside it: 9 (S_ref f_L^2 + S_free df^2) / (f_L^2 + df^2).

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation
   * - free-running curve f(vphase)
     - the drawn core in its place (injection stage with its input terminated, amplifiers and output stage, reference at zero amplitude), from one power-up at mid-range and 12 ns of settling after each step. The model bench reads the three published points, and the ``parameters`` bench adds a grid from 0.10 to 1.00 V.
   * - swings A_k
     - the same run at mid-range. Core 1 is given the mean of the other two, because its own tail line is set to that swing under injection.
   * - lock range L and phase psi
     - ``benches/single_core_tb.sp``: the injection stage from the -5 dBm source with core 1's drains held at ``vdd``, the injected current per node and its phase against ``ref_in``, and the tank's effective capacitance C from an ``.ac`` run of ``tank_inductor``. L = I / (2 C A_1).
   * - ring coupling K
     - the drawn core free-running at mid-range with 1 fF on each node of core 2. The common frequency moves by a third of core 2's own shift, and the spacings either side of core 2 by 2 delta / (3 K). ``benches/ring_tb.sp`` gives the ring's resistance for comparison.
   * - output phase and ratios r_1, r_2
     - the output phase from the free-running run at mid-range (24 GHz output against the cores' third harmonics), the ratios from ``benches/output_harmonics_tb.sp`` (core 1's amplifier alone driven at its swing).
   * - noise factor F, Q, R_p
     - ``benches/core_noise_tb.sp``: ``.noise`` at the operating point with each tank shorted at AC, core 1's short-circuit current against the inductor's share.
   * - reference noise
     - not simulated. The testbench's source is noiseless, so the estimate assumes an 8 GHz synthesizer of -100, -110, -125 and -145 dBc/Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz, which a system replaces with its own reference.

``make model-parameters`` runs the ``parameters`` bench at the four corners and keeps its files in ``doc/model/``. On commit 1042d26 (the circuit of commit c5d1717: tripled injection, 10.5 um fine bank, 6.5 um ``Rtrim``, extracted core) they gave:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - ring lock range (MHz)
     - 72.2
     - 82.4
     - 66.9
     - 67.1
   * - single-core lock range L / 2 pi (MHz)
     - 216.7
     - 247.2
     - 200.8
     - 201.4
   * - injection phase psi (deg)
     - 169.6
     - 169.6
     - 169.1
     - 169.8
   * - ring coupling K / 2 pi (GHz)
     - 0.710
     - 0.706
     - 0.583
     - 0.688
   * - 1 / (2 R C) from the ring resistors (GHz)
     - 1.613
     - 1.657
     - 1.209
     - 1.586
   * - output phase (deg)
     - -32.5
     - -51.5
     - -64.2
     - -16.9
   * - r_1, r_2 (dB)
     - -4.7, -20.7
     - -4.2, -16.9
     - -2.6, -13.5
     - -4.4, -19.9
   * - core 1 swing (V)
     - 0.264
     - 0.231
     - 0.301
     - 0.286
   * - noise factor, inductor Q
     - 26.3, 15.0
     - 31.5, 18.4
     - 18.3, 12.2
     - 21.9, 12.2

The measured ring coupling is 2.1 to 2.3 times weaker than the ring resistors give. The phase equations leave out that a core's swing follows the in-phase part of its ring currents and its frequency follows its swing, and the measured figure takes that in (design notes, Adler model).

Agreement with the transistors
------------------------------

The ``model`` bench runs the whole circuit at mid-range and at both published ends from one start (the tanks' locked waveforms, 30 ns before the first point and 20 ns after each jump) and compares the output phase. At tt (``model`` bench of ``bash .ci/run`` on commit be2fa85, extracted core; its parameter file is the same as ``doc/model/tt.toml``):

.. list-table::
   :header-rows: 1

   * - point
     - output phase, transistors / model (deg)
     - spacing error, transistors / model (deg)
     - 8 GHz rejection, transistors / model (dB)
   * - mid (0.3925 V)
     - 109.6 / 108.2
     - -2.22 / -0.38
     - 42.3 / 57.9
   * - high (0.5387 V)
     - -127.6 / -123.9
     - 7.24 / -7.16
     - 33.2 / 32.5
   * - low (0.2475 V)
     - -18.7 / -21.5
     - -9.47 / -7.89
     - 29.9 / 31.7

``agreement_deg`` is 3.7 degrees against the specification's 10. The spacing error is that of the spacing furthest from 120 degrees, signed; at the upper end the two read about the same size with opposite signs. At mid-range the model holds no part of the transistors' -2.2 degree offset (design notes, spacing offset), which shows in the 8 GHz rejection there.

Dense sweeps
------------

``make sweep`` solves the model at 1 mV steps from 0.10 to 1.00 V at each corner on the files in ``doc/model/`` (``python3 -m shifter.model sweep doc/model/CORNER.toml --step 0.001``). With the tripled injection the fine bank reaches less than the lock range, so the model stays locked over the whole control range at every corner, and its output range is that of the fine bank.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - locked control range (V)
     - 0.10 to 1.00
     - 0.10 to 1.00
     - 0.10 to 1.00
     - 0.10 to 1.00
   * - output phase range (deg)
     - 402
     - 349
     - 466
     - 441
   * - worst 8 GHz rejection (dB)
     - 28.5
     - 27.7
     - 24.5
     - 28.1
   * - worst 16 GHz rejection (dB)
     - 38.3
     - 34.2
     - 29.0
     - 37.5
   * - worst spacing error (deg)
     - -11.34
     - -11.70
     - -14.17
     - -11.41

The worst rejection and spacing error fall at 0.10 V, the far end of the fine range, where the ring carries the largest detuning. The phase bench on the transistors reaches only 0.30 V either side of mid-range.

Mismatch population
-------------------

``make population`` draws 10,000 samples at each corner (seed 1), each with one offset common to the three cores and one of each core's own, and solves them at mid-range and at both published ends. The offsets are those chosen for the circuit of commit a8b9cd4, whose transistor runs gave 5.9 MHz of common free-running spread (centre bench, 8 samples at tt) and 1.35 degrees of spacing sigma at mid-range (mismatch bench, 10 samples at tt): 5.5 MHz for each core's own offset and 5.0 MHz in common. The spread was not measured again on this circuit, whose wider fine bank and injection pair add devices of their own. The model holds no mid-range spacing offset, so its spacing sigma does not show the transistors' bimodal 2.5 degrees (``spacing_sigma`` in ``signoff/pending``). The spread of the swings is not drawn. A sample that does not lock at a point reads 0 dB of rejection and 0 degrees of span. On the files of commit 1042d26:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - samples locked at all three points
     - 10,000
     - 10,000
     - 9,999
     - 9,999
   * - samples meeting 20 dB at 8 and 16 GHz and a 240 degree span
     - 10,000
     - 10,000
     - 9,999
     - 9,999
   * - worst locked sample, 8 and 16 GHz rejection (dB)
     - 27.5, 37.1
     - 26.3, 32.6
     - 24.2, 28.8
     - 27.6, 37.0
   * - locked span of the locked samples (deg)
     - 257 to 309
     - 250 to 277
     - 257 to 309
     - 263 to 328
   * - spacing error sigma at mid-range (deg)
     - 1.24
     - 1.24
     - 1.59
     - 1.29

The one sample that fails at slow_hot and at fast_hot is the same draw, a common offset of -19.2 MHz (3.8 sigma of the common draw), which takes the lower end past the lock edge. On nominal devices the ends lie at 0.55 to 0.69 of the ring's lock range from its centre, as before the injection was tripled, but the tripled range leaves 21 to 36 MHz of common shift to the nearer edge (``python3 -m shifter.model margin``), against about 8 MHz then, when 78 to 90 % of parts locked over the published range.

Phase noise estimate
--------------------

``python3 -m shifter.model noise doc/model/CORNER.toml`` at mid-range, with the assumed reference above. These are estimates: ngspice has no periodic noise analysis, the noise factor comes from ``.noise`` at the operating point, and the cores' coupling, which would lower the free-running noise by up to 4.8 dB, is not counted.

.. list-table::
   :header-rows: 1

   * - offset
     - free-running core at 8 GHz (dBc/Hz)
     - reference at 8 GHz (dBc/Hz)
     - locked output at 24 GHz, tt / slow_cold / slow_hot / fast_hot (dBc/Hz)
   * - 100 kHz
     - -74.7 (tt)
     - -110.0
     - -100.4 / -100.4 / -100.4 / -100.4
   * - 1 MHz
     - -94.7 (tt)
     - -125.0
     - -114.7 / -114.8 / -114.7 / -114.5
   * - 10 MHz
     - -114.7 (tt)
     - -145.0
     - -122.2 / -123.0 / -122.6 / -121.5

On the files of commit 1042d26 the lock bandwidth is 67 to 82 MHz, so the output follows the reference at the first two offsets, and at 10 MHz the free-running core, held down by about 17 dB by the lock, still sets most of the noise.
