Return loss at the pad
======================

The specification asks for at least 10 dB of differential return loss at the pad from 100 MHz to 8 GHz at every corner, on the schematic, and for 11 dB as a stretch. The ``rl`` deck measures it with a 100 ohm differential port behind 100 nF, looking into 200 fF x cscale of pad and ESD on each line, ``agarin_term`` and the CTLE with its bias.

The attempts on this page predate the junction areas and the clock buffer: their runs were made on netlists without ADEJ, ASEJ, PDEJ or PSEJ on any device and have not been run again. The row itself is taken by the ``rl`` bench of the sign-off on the current netlists.

The plain front end missed the row at both slow corners (9.65 dB at ss_cold, 9.78 dB at ss_hot). There, each line sees 57.5 ohm (50 ohm x rscale 1.15) in parallel with 220 fF of pad, which alone leaves 10.7 dB at 8 GHz by calculation. The CTLE input pair adds 25 to 27 fF a line at the slow corners and takes 0.9 to 1.1 dB more. In the plain front end the worst point is always at 8 GHz. The budget in the design review (11.4 dB at 8 GHz with rscale 1.15 and 200 fF) left out both the cscale of the pad and the CTLE input.

Because the row can be met only by a change of the termination or the CTLE, which the lane and front-end benches use as committed, the attempts below were made on copies and are not in the lane.

Attempts
--------

Every attempt is a copy of ``agarin_term`` or ``agarin_ctle`` in ``studies/return_loss/xschem``, netlisted by ``scripts/netlist.py`` with the same wire load as the committed cells. Resistors and capacitors carry rscale and cscale. Inductors are ideal and carry their own spread ``lscale`` of 0.9 to 1.1, which is not a corner parameter. Every coil attempt is run at lscale 0.9, 1.0 and 1.1, and its figure is the worst of the three.

============  =========================  =====================  ==========================================================
attempt       termination                CTLE                   change
============  =========================  =====================  ==========================================================
base          ``agarin_term``            ``agarin_ctle``        none (the committed cells)
small         ``agarin_term``            ``agarin_ctle_small``  input pair halved at the same current density
trim          ``agarin_term_trim``       ``agarin_ctle``        60 ohm a line with four switched legs, code from a replica
trim_small    ``agarin_term_trim``       ``agarin_ctle_small``  both of the above
coil          ``agarin_term_coil``       ``agarin_ctle``        460 pH series coil in each termination leg
trim_coil     ``agarin_term_trim_coil``  ``agarin_ctle``        coil and switched legs
coil_lossy    ``agarin_term_coil``       ``agarin_ctle``        coil with twice the assumed resistance and capacitance
============  =========================  =====================  ==========================================================

Smaller CTLE input pair
~~~~~~~~~~~~~~~~~~~~~~~

``agarin_ctle_small`` halves every device and every conductance of ``agarin_ctle``: a 300-fin pair, 1000-fin tails, 780 ohm loads, 2 kohm across the outputs, and 1.1 kohm with 75 fF of degeneration. The current density, the output common mode, the DC gain and the zero stay as they were, and the tails carry half the current (0.25 mA a side at tt). The input capacitance at 8 GHz falls from 25.9 to 13.1 fF a line at tt and from 27.2 to 13.7 fF at ss_cold. The slicer load does not shrink with the CTLE, so the output pole moves down and the peaking at 8 GHz drops by 0.25 dB.

Calibrated termination
~~~~~~~~~~~~~~~~~~~~~~

``agarin_term_trim`` has 60 ohm a line in parallel with four binary-weighted legs, each a resistor (1.6 kohm, 800, 400 and 200 ohm) in series with a pmos_slvt switch (32, 64, 128 and 256 fins). A code step adds about 0.5 mS, which is 2.5 % of 50 ohm. The switches are placed at the vcm end of each leg, away from the pad, and are PMOS because vcm is 0.7 vdd, where an NMOS switch would have about 0.2 V of gate drive. A leg conducts when its ``trimb`` input is low. The four ``trimb`` inputs are new ports of the cell, so the lane top and the register block would change with it.

On chip, the code is found against a precision off-chip resistor. ``agarin_term_replica`` is one line of the termination at four times its impedance (x4 resistors, a quarter of the fins). It is connected from vdd to a pin, with 200 ohm from the pin to ground (192 ohm for ``agarin_term_trim_coil``, whose coil adds 2 ohm). A comparator compares the pin with vdd / 2, and the search counts the code up from 0 and stops at the first code at which the replica is at or below the off-chip resistor. The replica draws about 1.75 mA and is powered only during the search. The comparator and the search are not designed. The study takes the comparator's decision from the replica's operating point at every code, and measures the line's own resistance at the same codes with a 1 mA test current.

The replica's switches see the whole of vdd as gate drive, while the line's switches see 0.7 vdd, so the replica reads slightly low. The search then stops within one step of 50 ohm, and one code away from the nearest code at tt and ss_hot.

==============  ====  =======  ======  =======  ======
code            tt    ss_cold  ss_hot  ff_cold  ff_hot
==============  ====  =======  ======  =======  ======
trim, search    7     12       12      1        1
trim, nearest   6     12       13      1        1
trim, ohm       49.0  49.9     50.6    49.4     49.4
trim_coil       8     14       14      2        2
trim_coil, ohm  48.5  48.9     49.6    48.1     48.1
==============  ====  =======  ======  =======  ======

The ohm rows give the line's resistance (pad to vcm, coil included) at the code that the search chose. At the slow corners, ``agarin_term_trim_coil`` ends at code 14 of 15, one code short of the end of its range.

Series coil
~~~~~~~~~~~

``agarin_term_coil`` puts a coil in series with each termination resistor, between the pad and 48 ohm to vcm. The coil is modelled as 460 pH with 2 ohm of series resistance (Q of about 12 at 8 GHz) and 15 fF to the substrate, split between its ends. The resistance and capacitance are assumptions for a coil of this size, because this PDK has no inductor model. The line stays at 50 ohm at DC, and the cell keeps the ports of ``agarin_term``.

The coil cancels the susceptance of the pad to first order when L = Z0^2 C. With C = 230 fF at tt (200 fF of pad, 26 fF of CTLE input and the coil's own capacitance), that is 575 pH. The study sweeps the coil from 0.8 to 1.25 times 460 pH. The worst point of the band is best at about 0.8 Z0^2 C, so 460 pH was chosen. With the pad it forms a constant-k section of sqrt(L/C) = 45 ohm with its cutoff, 1/(pi sqrt(LC)), at 31 GHz.

=========================  =====  =======  ======  =======  ======
coil sizing, min_db        tt     ss_cold  ss_hot  ff_cold  ff_hot
=========================  =====  =======  ======  =======  ======
368 pH (0.8)               15.81  11.88    12.09   21.82    21.82
414 pH (0.9)               16.06  12.01    12.23   21.82    21.82
460 pH (1.0)               16.05  12.06    12.29   21.82    21.82
506 pH (1.1)               15.80  12.02    12.26   21.54    21.82
575 pH (1.25, Z0^2 C)      15.05  11.80    12.05   18.34    18.77
=========================  =====  =======  ======  =======  ======

At the fast corners, the resistance of 42.5 ohm limits the return loss to 21.8 dB at low frequency, whatever the coil.

Results
-------

Return loss, from ``make rl-study`` on 2026-12-20, run against commit 8f025a5 (the last commit of the cells, decks and study at the time) with no local changes to them. Every figure is from the schematic by .ac, the worst over 100 MHz to 8 GHz, in dB. For coil attempts it is the worst of lscale 0.9, 1.0 and 1.1.

============  =====  =======  ======  =======  ======
attempt       tt     ss_cold  ss_hot  ff_cold  ff_hot
============  =====  =======  ======  =======  ======
base          11.17  9.65     9.78    12.33    12.31
small         11.69  10.16    10.23   12.77    12.75
trim          11.14  10.41    10.45   11.78    11.81
trim_small    11.66  10.91    10.89   12.33    12.34
coil          15.80  12.01    12.23   21.54    21.82
trim_coil     16.68  15.28    15.23   17.96    18.23
coil_lossy    15.56  11.66    11.86   21.82    21.82
============  =====  =======  ======  =======  ======

The smaller pair and the calibrated termination each meet 10 dB but not 11 dB at the slow corners. A line held at exactly 50 ohm still sees about 250 fF at ss, which limits it to about 10.5 dB, so resistance accuracy alone cannot reach the stretch row. Only the attempts with a coil meet 11 dB at every corner, and the coil meets it with twice its assumed loss and capacitance as well.

Cost elsewhere
~~~~~~~~~~~~~~

The CTLE figures come from the ``ctle_ac`` deck with the attempt's cells swapped in (schematic, .ac). The pulse peak at the slicer inputs is p(t) = s(t) - s(t - UI) of a full-swing step through the channel, termination, CTLE and four slicers held in precharge, from the front-end step run of the model bench (schematic, 89 UI: 40 low, then 49 high). The pad common mode did not move in any attempt (0.490 V at tt, 0.466 V at ss, 0.514 V at ff), and the CTLE's DC gain, zero and output common mode did not change.

==================================  =====  =======  ======  =======  ======
figure                              tt     ss_cold  ss_hot  ff_cold  ff_hot
==================================  =====  =======  ======  =======  ======
CTLE peaking at 8 GHz, dB (base)    9.39   10.64    9.26    8.49     7.62
CTLE peaking at 8 GHz, dB (small)   9.14   10.39    9.03    8.21     7.38
CTLE power, mW (base)               0.766  0.558    0.616   0.997    1.096
CTLE power, mW (small)              0.383  0.279    0.308   0.498    0.548
pulse peak, mV (base)               427.8  472.0    390.9   431.0    306.3
pulse peak, mV (small)              421.8  461.6    386.3   424.9    307.8
pulse peak, mV (trim)               425.9  463.6    379.6   447.1    315.6
pulse peak, mV (coil)               438.8  476.9    398.1   452.5    327.0
pulse peak, mV (trim_coil)          424.5  469.4    387.9   460.9    327.7
==================================  =====  =======  ======  =======  ======

The smaller pair saves half the CTLE power and costs 0.25 dB of peaking and up to 2.2 % of pulse peak. The calibrated termination brings the line down to 50 ohm at the slow corners, which lowers the signal at the pad, so the pulse peak falls by 1.8 to 2.9 % there and rises at the fast corners. It also needs four ports, register bits, a comparator, search logic, an off-chip resistor and its pin. The coil raises the pulse peak at every corner (by 1.0 % at ss_cold to 6.8 % at ff_hot), draws no power and keeps the ports of ``agarin_term``. Its cost is the area of two coils, which is not estimated because nothing is drawn on ASAP7.

Recommendation
--------------

``agarin_term_coil`` is recommended for the termination. It meets 10 dB and the 11 dB stretch at every corner over the coil's spread, with 12.01 dB at worst (ss_cold), and 11.66 dB with twice the assumed loss and capacitance. It is a drop-in change of one cell, costs no power and raises the pulse peak. If a real coil turns out worse than assumed, the calibrated legs can be added to it (trim_coil), which gives about 3 dB more at the slow corners (15.23 dB at worst) at the cost given above.

Before the coil is adopted, the lane, model and offset benches must be rerun with it at every corner, because none of them was run here. Its resistance and capacitance must be taken from a coil of this size in a real metal stack.

Running the study
-----------------

``make rl-study`` netlists the copies into ``build/rlstudy/netlist``, runs ``studies/return_loss/rl_study.py`` through ``signoff sim`` with ``studies/return_loss/rlstudy.toml`` at each of the five locked corners, and prints every figure as a table from the runs' ``rl_study.json``. A corner took 79 to 97 CPU seconds in that run, with at most two ngspice processes at a time. signoff reports the base attempt as missed at the slow corners, which is the finding rather than a failure of the study. ``make rl-study-test`` runs the study's tests.

In the ``ctle_ac`` deck, the bias reached a slightly different operating point at two corners after gmin stepping (CTLE supply 0.819 instead of 0.840 mA for trim_coil at ss_cold, and 1.004 instead of 0.997 mW for coil_lossy at ff_cold), although the termination has no DC path to the bias. These are differences in the convergence of the bias loop, not costs of the attempts.

Adoption
--------

``agarin_term`` now holds the coil (commit 995dad3), and the ``rl`` deck on it gives 16.05, 12.06, 12.29, 21.82 and 21.82 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot. The lane, model and offset benches run on it in every sign-off run. The table above ran against the plain termination of commit 8f025a5, so a new ``make rl-study`` takes the coil as its base row.

