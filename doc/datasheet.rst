Orobal receive front-end
========================

Orobal is an inductorless receive front-end for 0.4 to 2.4 GHz on IHP SG13G2. It takes a
single-ended antenna signal through a bond pad and delivers a differential IF, with no off-chip
balun. In high gain (HG) a noise-cancelling common-gate/common-source balun LNA with a local
feedback transistor drives a tail-less double-balanced Gilbert mixer. In low gain (LG) the LNA
is off and a unity-gain resistive-feedback inverter balun drives a second input pair of the same
mixer. The LO is AC-coupled and biased on chip. A mirror bias block, fed from a reference
current, and a mode decoder of kit standard cells complete the IP. It runs from one supply of
1.08 to 1.32 V.

::

                pad                  +------+   CG (+)   +-----------------+
   RF 50 ohm --[DC block]--+- rfin --| LNA  |----------->| mixer           |--- ifp
                           |    +----| CG FB|   CS (-)   |  HG pair        |--- ifn
                           |    |    | CS Rp|----------->|  LG pair        |
                           |    |    +------+            |  switching quad |<-- lop, lon
                           |    |    +------+   bout     |  rsil loads     |
                           +----|----| balun|----------->|                 |
                                +--->| Rf   |   rfin --->|                 |
                                     +------+            +-----------------+
   iref --> bias --> vb_cg vb_fb vb_cs vb_bal vb_mhg vb_mlg vb_lo
   hg, en --> ctrl --> hg_en hg_enb lg_en lg_enb

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 0.4 to 2.4 GHz, 50 ohm. DC-coupled to the CG source and the balun's NMOS gate,
       so it sits near 0.3 V in HG and 0.62 V in LG and needs a DC block on the board.
   * - lop, lon
     - input
     - LO, 2.4 GHz, 0 to 1.0 V square waves in antiphase from 50 ohm each, AC-coupled and
       biased on chip. The LO has no pad, since it comes from the same die.
   * - ifp, ifn
     - output
     - Differential IF. Specified into 10 kohm between the pins and 1 pF from each to vss.
   * - hg
     - input
     - Gain mode, static. 1 selects HG.
   * - en
     - input
     - Enable, static. 0 powers the front-end down whatever hg is.
   * - iref
     - input
     - Reference current, 50 uA into the pin. It flows in every mode.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.

Modes
-----

.. list-table::
   :header-rows: 1

   * - hg
     - en
     - Mode
     - Path
   * - 1
     - 1
     - HG
     - LNA and HG pair on, balun off
   * - 0
     - 1
     - LG
     - balun and LG pair on, LNA off
   * - x
     - 0
     - power-down
     - mirror lines off, vb_lo parked near mid-supply, iref still drawn

The decoder gates both enables with en, so a floating hg pin in power-down leaves every path off.
The gain mode and the enable are static pins. The turn-on times below are from power-down. A
change from LG to HG does not settle within the HG turn-on time, because the CS gate recovers
from the LG input level through its 100 kohm resistor.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current into iref
     -
     - 50
     -
     - uA
   * - RF frequency
     - 0.4
     -
     - 2.4
     - GHz
   * - LO frequency (characterised)
     -
     - 2.4
     -
     - GHz
   * - LO swing at each pin, from 50 ohm, 35 ps edges
     -
     - 1.0
     -
     - V

The static pins are driven from vdd or vss through 1 kohm in every bench. The pad (1.5 nH with
1.13 ohm, 300 fF) lies outside the IP and is part of every RF figure. Gain is referred to half
the EMF of the 50 ohm source.

Electrical characteristics
--------------------------

The figures below are the minimum and maximum over the five corners of the specification (tt;
ss at 1.08 V and -40 C; ss at 1.08 V and 85 C with bcs and with wcs resistors; ff at 1.32 V and
-40 C) and the typical value at tt. The LNA, balun and bias block are their extracted layouts,
the mixer and decoder are schematics with estimated wire loads, and rows marked model come from
the Verilog-A model fitted at each corner. Every noise figure is an estimate from .noise,
because the mixer is clocked and ngspice has no periodic noise analysis. The LNA noise figure
is taken at the LNA's outputs. The front-end figure adds the white IF noise with the LO held,
referred to the input through the square-wave conversion gain of both sidebands, and leaves
out the NMOS flicker noise that the running LO moves up to the LO frequency. The IF offset is
the mean of the differential IF level in the two held LO states, at the worst of 30 mismatch
seeds at tt.

.. include:: characteristics.rst

Typical curves
--------------

The curves are made by ``make plots`` (doc/plots.py) from the CSV files in doc/curves/, which
``make curves`` records on the extracted core. Each file names its run.

.. image:: curve_conversion_gain.png

.. image:: curve_s11.png

.. image:: curve_lna_noise.png

.. image:: curve_supply_rejection.png

.. image:: curve_model_compression.png

.. image:: curve_model_two_tone.png

Model
-----

model/orobal.va is a Verilog-A model of one gain mode for OpenVAF. It has a noiseless input
admittance, a white noise voltage at rfin, a transconductance that compresses as a tanh, a
multiplier by a tanh of the LO difference, and an IF output resistance and capacitance about the
IF common mode. ``python3 -m model.bench`` fits a card a mode at one corner from block
simulations of the transistors with the LO held at that corner's own gate swing, then fits the
HG transconductance and its knee to two transistor conversion runs with the LO running (-30 and
-16 dBm), and compares the model with two more running-LO conversion runs (-40 and -22 dBm). The
model is fitted at 2.42 GHz with a 2.4 GHz LO, so it holds near that frequency only. It does
not model the IF output's own compression, and its LG gain, fitted with the LO held, read
0.50 dB above the transistors at tt and 0.90 dB above at ss_hot_highr on an earlier circuit,
which was not measured again. The design notes give the fit and its limits.

Layout
------

The LNA, the balun and the bias block are drawn from the kit's PCells (KLayout DRC clean, LVS
matched). The mixer and the decoder are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
   * - lna
     - 22,848 um2
   * - balun
     - 3,303 um2
   * - bias
     - 196,090 um2

.. image:: layout_lna.png

.. image:: layout_balun.png

.. image:: layout_bias.png

Limitations
-----------

* Supply rejection under mismatch at ss_hot_highr: the worst of 30 mismatch seeds gives
  33.97 dB in HG, and 3 of the 30 fall under 35 dB (a project row of the design, not met). Over
  120 seeds there, 11 fall under 35 dB, 3 in HG and 8 in LG. At tt the worst of 30 seeds gives
  39.82 dB.
* The LNA gain imbalance reaches 0.55 dB at ss_cold, and at ff and 85 C with wcs resistors
  0.62 dB at 1.08 V and 0.71 dB at 1.32 V, against 1 dB.
* The switch gates of the mixer reach 1.34 V in HG and 1.41 V in LG at ff_cold with the LO
  running, within the 1.65 V gate rating of the kit's process specification but above the
  supply.
* The noise figure is specified at 2.4 GHz, 4.36 dB at ss_hot_lowr against the 5 dB limit. The
  curve against frequency was recorded on an earlier circuit (4.60 dB at 0.4 GHz at
  ss_hot_lowr, ``make curves`` on the circuit of commit 0af2bad) and not again. The curves were
  not run again after the HG gate coupling corner moved from 100 to 160 MHz, which by the RC
  corner alone costs about 0.3 dB of HG gain at 0.4 GHz (estimated, not simulated).
* The model's HG gain and knee are fitted to whole-chain transistor runs, and its LG card is
  fitted with the LO held.
