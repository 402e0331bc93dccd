Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
were given the requirements and the plan and worked concrete failing cases through
it. A second review added two cases on the power-on fast settle, and the first
transistor cut added five more (K1 to K5). Revision 2 of the plan answered K1
to K4 with thick-oxide devices on every gate that touches a pseudo-resistor
node, and a review of revision 2 added V1 to V6. No limit of the specification
was eased to answer any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - B1
     - AMP2 sized by f = gm2/(2 pi 12.6 C_L) closes its loop at beta gm2/(2 pi C_Leff) with 1/beta of 13.6 or more, so 1.9 uS gives 9.97 kHz at typical and 8.9 kHz at the fast corner.
     - high
     - gm2 = 2 pi f_hi C_Leff / beta, counting C2fb, C2in, the input gate and the output wiring; the typical corner is centred near 11.6 kHz.
     - ac bench, row f_high at every corner; crossing runs (slow and 70 C, fast and 0 C at 1.08 V) before the corners close.
   * - B2
     - A noise budget of 4 uVrms at 30 uA gives NEF 7.8, so the NEF stretch row of 6 cannot be met by the plan's own numbers.
     - medium
     - Budget 3.0 uVrms, AMP2's folding sinks long or degenerated.
     - noise bench, rows noise and nef.
   * - B3
     - With 2 pF at the AMP1 input gate the noise gain is 1.27, not under 1.2.
     - medium
     - 1.2 pF or less on each AMP1 input node. Not met: see K2.
     - stage1 operating point at the slow corner; noise bench.
   * - B4
     - The pseudo-resistor law n Ut/I puts 1 Hz at code 74, outside the 80 to 120 window.
     - medium
     - PR1 = 2 Ut/(k I_DAC), replica about 15,000 times one PR1 unit.
     - trim bench prints the code at every corner; window checked by ``make trim-mc``.
   * - R1
     - Pulling VPR to vss makes the replica (source at VCM) conduct from VCM to vss during the fast settle; VCM sags and AMP1's inputs recover at pA rates, so mismatch in PR1 drifts the output into clipping.
     - high
     - The replica reaches vpr through an NMOS held off while settle is high. At fast, vcm then moves 2.3 mV instead of 205 mV.
     - startup bench (VCM, out1 and vout records through the settle at every corner).
   * - R2
     - Ending the fast settle lifts VPR by about 0.4 V and couples the pseudo-resistors' gate charge into the AMP1 and AMP2 input nodes, after the start-up times were already taken.
     - high
     - VPR is released at about 0.4 V/ms (1.2 ms to 90 %), so the pseudo-resistors bleed the charge while they still conduct. The startup bench runs past the release and reports the last time each output is outside 10 mV of its settled level.
     - startup bench, the project's rows release_out1 and release_vout (2 ms or less at every corner).
   * - K1
     - Gate tunnelling of the lv PMOS input pair is about 0.1 pA per um2 at 0.3 V; an input pair large enough for the noise limit leaks picoamperes into each AMP1 input node, against a 60 fA budget, so PR1 (about 160 GOhm) saturates and the low corner cannot be trimmed down to 1 Hz.
     - high
     - Partly. AMP1's pair runs at low VSG with its drain near its gate, and two minimum-length devices return its net gate current at typical (below 0.1 pA there). The null does not hold at slow and fast (the input nodes move +57 and -120 mV), so the trim rows stay pending. A C1 many times larger, as in the reference design (Design and Measurements of Low Power Multichannel Chip for Recording and Stimulation of Neural Activity, section II.B, C1 = 19 pF), would tolerate the leakage.
     - trim bench; ac bench prints the low corners of each stage.
   * - K2
     - PMOS flicker noise in the kit needs a few hundred um2 of input gate per device for 7 uVrms, which puts more than 1.2 pF on each AMP1 input node.
     - medium
     - Not met. The shot noise of the gate tunnelling current on C0 dominates (7 to 14 uVrms), and the flicker of a pair small enough to limit it adds about 6.6 uVrms. Two sizings were tried; the channel reaches 17 uVrms at typical against 7. Input capacitance is 0.5 pF, within B3's budget.
     - noise bench at every corner (row noise, pending).
   * - K3
     - Each pseudo-resistor unit leaks about 14 fA of gate current at its bias, so a PR2 chain of 160 units loses several times its forward current along its length and cannot hold a 0.05 Hz corner.
     - high
     - PR2 is a single unit with its gate bootstrapped to half the output swing. Its corner (3 Hz at typical) lies above PR1's instead of 20 times below, so AMP2 sets the untrimmed low corner.
     - ac bench prints the PR2 to PR1 corner ratio.
   * - K5
     - vcm is a diode stack with 122 uVrms of flicker noise in the band; returning the reference-side C1 to vcm would pass it to out1 and on to vout at a gain of 12.6.
     - high
     - The reference-side C1 returns to vss, so vcm reaches AMP1's input only through PR1.
     - noise bench.
   * - K4
     - Gate current into AMP2's inverting input must leave through PR2 and moves vout's DC by R_PR2 times that current.
     - high
     - AMP2's input pair is 2 um2, the largest whose gate current one PR2 unit carries; its non-inverting input is tied to vcm. vout holds within 40 mV of vcm at every corner with the nominal code, but at low codes PR2 saturates and the operating point is lost, which stops the trim.
     - offset bench, thd bench (vout drift), trim bench.
