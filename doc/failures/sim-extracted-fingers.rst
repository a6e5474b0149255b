Extracted trim DAC slowing every bench tenfold
==============================================

Once ``bias_ptat`` and ``trim_dac`` were listed in ``signoff/etavolt.toml``
with their layouts, every bench simulated their extraction. Magic writes each
finger of a drawn MOS as a device of its own: the DAC's 45 unit cells and its
dummies came out as 1,292 transistors, the bias core's mirror as 264, where
the schematics hold 40 and 8 multi-finger devices. Every transient paid for
them at each time step:

- the function bench at tt took 11.5 minutes (``signoff sim -j 7 --out
  build/wk/tt_ext signoff/etavolt.toml ... --corner tt`` on commit 13153ed,
  2026-12-24) against 1.6 minutes with the DAC as schematic;
- ``make trim300 TRIM_JOBS=5`` ran about 3 samples a minute, about 90 minutes
  a corner, where run D of the trim note ran 300 samples in about 12 minutes
  on two cores. It was stopped after 10 samples;
- the macro's own function bench (``signoff/etavolt_lna.toml``, the whole
  macro extracted) took 10 to 11 minutes a corner.

The figures were right (the function bench's gain at tt was 16.351 dB both
ways), but CI could not have run within its 30 minutes.

Fix: ``etavolt/merge_fingers.py`` joins the fingers that Magic writes in
parallel (same model, gate and bulk, the same two channel nets in either
order, the same length and finger width) into one device of the kit's
subcircuit with w the sum and ng the count, as the schematic writes them;
junction areas and perimeters add up on their own nets, and the wiring
capacitors are kept as they are. The kit's model takes w as the whole width
and draws its mismatch over the whole area, so the joined device keeps both
the current and its spread. ``make merged`` extracts each drawn block with
``signoff extract`` and writes the joined netlists to ``build/merged/``, and
the configurations name them with their ``extracted`` key. The function bench
at tt then took 29 seconds and gave 16.35087 dB, the same to five digits
(``signoff sim -j 1 --out build/wk/fn_merged signoff/etavolt.toml function
--corner tt``, same day, on the joined netlists).
