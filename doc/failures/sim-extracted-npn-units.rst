Parallel npn13G2 units simulated as one device
==============================================

On commit 03c1f79 Q1 was drawn as eight of the kit's npn13G2 unit cells
(Nx = 1), and the schematic wrote it the same way. In the macro's extraction,
``build/extracted/etavolt_lna.spice``, the eight units came out as one line::

    X1625 tank xcore_xcb_base emit1 vss npn13g2 nx=8

and the bias core's eight shorted dummy units, also drawn as unit cells, as
one ``vss vss vss vss npn13g2 nx=8``. The same dummy line stood in
``bias_ptat``'s own extraction. ``signoff extract`` writes npn13G2 units that
share all four nets as one device whenever their count equals an Nx that the
cell's schematic uses somewhere. The macro's schematic includes
``bias_ptat``, whose eight-times side is Nx = 8, so any eight parallel units
of the macro were joined. ``lna_core``'s schematic has no Nx = 8, and its
own extraction kept eight Nx = 1 units.

The kit's model of one Nx = 8 device is not eight unit cells: its collector
periphery capacitance scales as Nx^0.8 and its emitter junction as Nx^0.975,
and it draws one mismatch sample for its area instead of eight. A scratch
ngspice deck (the kit's ``hbt_typ`` models, base held at 0.9 V, 520 uA drawn
from the emitter, collector at 1.2 V with an AC source) gave 23.02 fF at the
collector at 28 GHz for eight units and 18.39 fF for one Nx = 8 device, so the
joined Q1 put 4.6 fF less on the tank and the macro's S-parameter rows read
high. Nothing caught it. LVS combines parallel devices before it compares
them, and the rules bench counted emitters, 167 drawn and 167 extracted in
the macro.

The rules bench now also counts the npn13G2 devices by Nx, in the drawing by
cell and in the netlist by line, and the row ``npn_forms`` of each
configuration bounds the difference at 0. On commit 20b0895, with the
netlists of ``make merged``, ``signoff sim -j 1 --out build/forms/rules1.CONFIG
signoff/CONFIG.toml rules`` gave:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Drawn
     - Simulated
     - ``npn_form_faults``
   * - ``etavolt_lna``
     - 39 of Nx 1, 16 of Nx 8
     - 23 of Nx 1, 18 of Nx 8
     - 18 (missed)
   * - ``bias_ptat``
     - 24 of Nx 1, 16 of Nx 8
     - 16 of Nx 1, 17 of Nx 8
     - 9 (missed)
   * - ``lna_core``
     - 15 of Nx 1
     - 15 of Nx 1
     - 0
   * - ``trim_dac``
     - none
     - none
     - 0

Fix: ``make merged`` runs ``python -m etavolt.npn_units`` after the finger
joining. It flattens the cell's schematic as the configuration lists it and
writes each group of npn13G2 on the same four nets as that group's schematic
devices (layout note, "Joined fingers"). The bias core's dummy units are now
in ``design/bias_ptat.sp`` as ``xq_dummy_1`` to ``xq_dummy_8``, Nx = 1 with
every terminal on vss. LVS drops shorted dummies on both sides, and
``signoff extract signoff/bias_ptat.toml`` and ``signoff extract -D extracted=
signoff/etavolt_lna.toml etavolt_lna`` still matched. ``signoff/bias_ptat.toml``
now reads its joined netlist through ``[vars] extracted``, as the macro's
configuration does. On commit 7bcbfac, after ``make merged``, Q1 stands in
``build/merged/etavolt_lna.spice`` as eight nx=1 lines, the rules benches of
all four configurations (``build/forms/rules2.CONFIG``) gave
``npn_form_faults`` 0 with the drawn and simulated counts equal,
``signoff run -j 2 signoff/bias_ptat.toml`` ended SIGNOFF PASS with
``ptat_law`` unchanged (2.78, 0.55 and 4.84%), and ``signoff run -j 2
signoff/etavolt_lna.toml --only drawn`` passed DRC, LVS, extraction and the LEF
check.

The macro's function and sparam rows were not run again on the corrected
netlist. The figures in the layout note's macro results predate the fix.

Q1 has since become seven units (failure note "S21 with the macro's wiring
on the RF pins"). Seven is no Nx of the schematic, so signoff's own
extraction now keeps them apart, but the bias core's eight dummy units are
still joined there, and any later group whose count meets a schematic Nx
would be too. The joined netlists and the row ``npn_forms`` cover both.
