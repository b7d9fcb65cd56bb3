=====================================
Design review findings of rampbias
=====================================

1. Findings of the first review
===============================

The first review of the plan worked concrete cases with small ngspice decks on the kit's combined models. Its ten findings are listed below with the fix that the plan adopted and the status in this project. A finding whose covering test or run belongs to a part that does not exist yet reads "not built yet" and has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lecture's S_I = (2/3)·4kT·gm underestimates the kit's drain noise 2.4 to 3.1 times. A sink at gm/ID 15 to 18 gives 1.39 mV to 1.54 mV against the specification's 1.2 mV.
     - high
     - The sink is sized from simulated noise densities. The units of ``rampsink`` aim at gm/ID near 8 at 125 °C.
     - Unit sizing in ``studies/sink_first_point`` (gm/ID at every corner run). The noise bench and the sizer's noise prediction are not built yet.
   * - R2
     - The gate line's kT/C noise lies below 1/T and is not removed by a filter. A 2.5 pF array gave 1.455 mV against 1.304 mV white-only.
     - high
     - An explicit gate-line capacitor, budgeted as (gm/ID_eff·ΔV)²·kT/C.
     - The MOS capacitor of ``rampsink``, sized in ``studies/sink_first_point`` from its simulated capacitance. The noise run with the capacitor removed is not built yet.
   * - R3
     - Noise and flatness barely overlap at 125 °C. The headroom rule would pick a native cascode, which gives 1.09 % to 1.11 %.
     - high
     - The cascode is chosen by simulated flatness at the worst corner. A topology study of three candidates records every attempt.
     - The flatness row on the extracted ``rampsink`` at all 15 corners, and the cascode points of ``studies/sink_first_point``. The topology study is not built yet.
   * - R4
     - The uncascoded core moves 19.3 %/V at tt, 27 °C over 1.1 V to 1.4 V.
     - high
     - Both core branches and the PMOS copy are cascoded with a tracking low-voltage bias.
     - Not built yet (reference core).
   * - R5
     - A core with no start-up current "settles" against its own final value and passes the start-up row.
     - high
     - The start-up bench checks a nominal-current floor first and triggers on 95 % of ``{vdd}``.
     - Not built yet (start-up bench and the fault "start-up leg opened").
   * - R6
     - A doubled output mirror is invisible to a σ taken about the mean.
     - high
     - The branch current ratio row holds each output to its share of the ramp current.
     - Not built yet (supply and mismatch benches, the two fault entries).
   * - R7
     - Mismatch is about 24 % worse at −40 °C, and a 40-sample σ moves about 20 %.
     - medium
     - Mismatch is sampled at three temperatures, and units are sized at the −40 °C gm/ID.
     - Not built yet (mismatch bench).
   * - R8
     - The variant ``fastramp`` exceeds 20 µA at the worst corner with a PTAT reference.
     - high
     - A CTAT branch flattens the reference current.
     - Not built yet (reference, variants).
   * - R9
     - ngspice drops the temperature coefficient of ``res_xhigh_po``.
     - medium
     - The sizer repeats the temperature runs with the card's coefficient.
     - Not built yet (sizer, card-coefficient study).
   * - R10
     - CI time for several variants approaches 60 minutes.
     - medium
     - CI time is measured after the first whole run, and variants are added while the total stays under 45 minutes.
     - The step times that ``.ci/run`` prints on every run.
