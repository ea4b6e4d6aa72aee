Design review
=============

The plan of the macro was reviewed before any circuit was drawn, by reviewers who had only
the specification and the plan and who worked concrete cases through it by hand. A second
round of cases came later from a reading of the plan and the specification alone. Each
finding below is a case that failed on the plan, the fix as it is built now, and the bench
and figure that covers it. Findings on parts that are not built yet say so.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - O1
     - A butterfly forced through the exposed X port misses the read bump on the accessed
       row at fs, 1.08 V, 70 C: the low-side tie stays off, the partner's loop stays
       closed and the lobe reads near the hold SNM.
     - high
     - The bit cell is two half cells (``bitcell7t_half``) and a tie (``bitcell7t_tie``),
       so the snm bench opens the loop at all four inverter inputs with series sources.
     - snm: ``snm_mv`` with the ties on, ``snm_ties_off_mv`` beside it
   * - O2
     - The SNM target leaned on the tie doubling the cell ratio, but the pMOS tie is off at
       the low node and adds only 10 to 15 mV.
     - medium
     - The 6T cell alone is sized for the SNM target, and the tie counts as margin only.
     - snm, ties off beside ties on, every process corner
   * - O3
     - During a write the open isolation gate lets a sense node fall to the trip point of
       an SR output latch, so Q could take the write data.
     - medium
     - ISOB stays high for the whole of a write, and the output latch is clocked by SAE.
     - cycle: Q is checked after every write, every corner
   * - O4
     - A slow wordline edge against a 50 to 120 ps bitline delay cuts the high-speed
       speedup to about 30 %.
     - medium
     - Equal WLA and WLB drivers sized for a VDD/2 to 90 % edge under 30 ps.
     - bitline: ``wl_edge_hs_ps`` beside ``speedup_pct``
   * - O5
     - Benches that set equal Q on both rows split every pair, since row 2k+1 has its
       bitlines swapped, and the leakage reads 10,000 times high.
     - medium
     - Every initial state is written by one function (``tools/array_state.py``), which
       applies the pair rule, and the leakage bench checks every node before it measures.
     - leakage: no figure unless all 512 nodes hold their state; unit tests of the rule

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - CTRL raised while pairs hold different bits splits each pair, which then draws
       20 to 40 uA per bit.
     - high
     - Ties are driven per pair: CTRLB(k) is low only while CTRL is high and pair k's flag
       is set by its first 14T write. CTRL is low at power-up.
     - pattern and cycle check every CTRLB line after every cycle
   * - L2
     - A decoder that loses the write term writes only row 2k+1 in dependable mode, and
       dependable reads never see the stale row 2k.
     - high
     - Every 14T run of pattern and cycle lowers CTRL at the end and reads all rows in
       normal mode.
     - pattern and cycle, modes 1 and 2
   * - L3
     - A one-shot reset held low while the chain runs back drops an edge that follows a
       write closely.
     - high
     - The one-shot reset is a pulse released a few gate delays after the access ends.
       The cycle is at least 10 ns with CLK high and low at least 2 ns.
     - cycle: back-to-back accesses at 10 ns with CLK high for 2 ns, every corner
   * - L4
     - The 14T modes never ran at sf, and HSM high in normal mode could pick the early tap.
     - medium
     - The short cycle bench runs every mode at all five corners, the access and bitline
       rows run at 0 and 70 C, and the tap select is gated by CTRL.
     - function, read_access, hs_bitline_speedup; cycle mode 0 runs with HSM high
   * - L5
     - An open tie passes March C- in every mode, since 14T writes raise both rows, and a
       die ships a dependable bit at 7T margin.
     - medium
     - Open. March C- cannot see it in any mode, and it stays open for the shortened-wordline
       screen that later work adds (a deliberately split pair and an IDD measurement).
     - none yet; the README says that an open tie passes the self-test

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - B1
     - With 22 kit flip-flops the macro counted about 3,400 devices, and the 64-cycle
       checkerboard took over 23 CPU minutes.
     - high
     - Write-data latches replace data flip-flops, and the checkerboard runs at tt alone.
     - pattern at tt; its CPU time is in the README
   * - B2
     - The rows as first written asked for about 4.6 CPU hours.
     - high
     - The every-corner function row uses the short cycle bench, and the bitline row runs
       on a slice of the array.
     - the CI run's wall and CPU time, in the README
   * - B3
     - The energy budget left out the flip-flops' clocking, the control lines and the
       sense nodes.
     - medium
     - Write-data latches are clocked only on writes, and the energy bench reports each
       block group from its own supply probe.
     - energy: ``energy_pj`` and one figure per block group
   * - B4
     - The leakage count left out the off pull-ups and the column circuits on the
       precharged bitlines.
     - medium
     - The leakage bench holds the array and 16 complete columns, each group behind its
       own probe, and reports the periphery beside them.
     - leakage at ff, 70 C, checkerboard (both polarities in every column)
   * - B5
     - The offset budget counted only the nMOS threshold term.
     - medium
     - Input pair L of at least 0.5 um and pMOS pair W x L of at least 0.3 um2.
     - offset at all five corners, 30 samples each
   * - B6
     - Read as the macro's, the standby row (array and columns) gives 0.28 uA for 128 bits;
       the macro draws 1.58 uA. The energy and access figures assume one inverter and 10 fF
       on each Q.
     - medium
     - README and datasheet give the row's scope, the whole macro's current and the Q load.
     - leakage: ``leak_periphery_na``; the benches' Q loads

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - If a pair flag never sets, every row still passes: 14T writes raise both rows and
       the normal-mode read-back finds both rows right, so the macro could ship with no
       working 14T cell.
     - high
     - pattern and cycle sample CTRLB0 to CTRLB7 at the array after every cycle: low for
       each pair written since CTRL rose, high for the others.
     - pattern and cycle, ``errors`` counts CTRLB misses
   * - 2
     - Every rising CLK edge starts an access, so an "idle cycle" read as WE low is a read,
       and CTRL rising during it can overwrite row 2k+1 from a discharged bitline.
     - high
     - An idle cycle is one without a rising CLK edge, and the user must stop the clock
       around a change of CTRL or HSM (README, pins and timing). Every bench stops the
       clock for one period on each side of a mode change. The model drives Q to X and
       counts a violation for any change that breaks the rule.
     - unit test of the stimuli (no edge within one period of a change); the model_alone
       bench's mode change without an idle cycle
   * - 3
     - The write-trip bench describes a tied pair, but a pair's first 14T write meets two
       untied cells, so the weaker cell sets the margin.
     - medium
     - wtp runs each sample with the ties on and with them off (both rows flipped) and
       reports the lower figure.
     - wtp: ``wtp_tied_mv``, ``wtp_untied_mv`` and ``wtp_mv``

Plan review, second round
-------------------------

The revised plan, with its sections on the model, the logic, the layout and the CI budget, was
worked through a second time from the specification and the plan alone, by hand and with three
small trial runs (an Icarus race, an ngspice start-up time and a numeric fit). Only M4 concerns
what was built then. M3 is built with the drawn array, M1 and M5 with the model, and M2 with
the model and the March C- sequencer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every deck of one sign-off run draws the same mismatch, so a model fit that takes "each
       sample's" minimum voltage inside one run sees one cell ten times and gets a sigma of
       zero. A minimum voltage extrapolated from one sample's figures at two supplies is also
       ill-conditioned (a 1 mV step moves it by about 0.09 V).
     - high
     - Built: tools/model_fit.py sets one written-down seed per sample (FIT_SEEDS, 1001 to
       1010) and takes mean and sigma over ten samples at two low supplies found per corner.
       It fails when the mean does not fall with the supply or the sigma is zero. The seed
       goes ahead of signoff's header, because ngspice keeps the first ``.option seed`` of a
       deck (design note "Model fit: the mismatch seed goes ahead of signoff's header").
     - tests/test_model_fit.py (a known normal recovered, BER 0.5 at mu, the tail at mu + 3
       sigma, a flat or rising mean fails); the rebuilt check of model/params
   * - M2
     - A model that puts X on Q at the rising edge, where the March sequencer compares the
       previous read, either fails every compare or passes an X, so a timing violation could
       never pull PASS low.
     - medium
     - Built in model/dattwin.sv: Q holds the old word until the corner's earliest output
       change, is X until the access time on reads only, and a write leaves it alone.
     - the model_alone bench (tb/model_alone_tb.sv) checks each of these times and the X with a
       counted violation on a 9.5 ns cycle. The self-test's bench (tb/march_bist_tb.sv, row
       bist_bench) passes fault-free in all three modes, where rtl/march_bist.sv compares Q
       with ``!==`` at the next rising edge, and ends with PASS low and 80 (normal) or 40
       (dependable) misses at a 9.5 ns cycle
   * - M3
     - An odd row mirrored about the pair's shared edge keeps its BL pin on the column's BL,
       while the schematic swaps it onto BLB, so LVS fails on all 128 odd cells and the ties
       join b to not b.
     - high
     - Built: layout/array7t.py places row 2k+1 as the bit cell rotated by 180 degrees about
       the middle of the shared edge, so its BL pin lands on the column's BLB and each tie
       lands on the partner's X.
     - lvs on array7t (256 cells, 1,792 transistors, unique match), and the leakage bench's
       state check, which reads every stored node of the extraction before it measures
   * - M4
     - The CI budget did not fit: 183 CPU minutes for the first cut, 276 on another machine,
       plus the model, layout and logic, against CI's 120 minutes on a machine that may have
       only 2 cores. The normal-mode checkerboard alone took 33 minutes there, and its 100 ps
       TMAX forced 6,600 of its 11,000 time points.
     - high
     - The whole-macro benches run with TMAX 1 ns and a supply ramp in 50 ps steps, the offset
       search needs no bracket trials, and the budget is set in CPU time (170 minutes for the
       finished macro, about 120 for the benches that exist now), with no run over 15 minutes.
     - the CI run's wall and CPU time, and each bench's CPU time, in the README
   * - M5
     - The model bench's cell list lacked rowdec and wdriver, which the top netlist
       instantiates, so its reference macro would stop on an unknown subcircuit.
     - medium
     - Built: the model bench's cell list in signoff/dattwin.toml holds all seven leaf blocks.
     - model_agreement at every corner, two samples each

Read timing change
------------------

Ending the wordline at the early tap, before SAE, changes the plan's read sequence, in which
WLEN fell shortly after SAE. The change was reviewed from the specification, the plan and a
description of the change alone, by hand and with small scratch runs on the kit (a chain of
the kit's cells, one cell discharging 37 fF, and the precharge devices). It found one fault of
low severity and none elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - WLEN now falls at the early tap in every mode, but a high-speed read also senses at the
       early tap, one buffer (68 ps at tt, 86 ps at sf, 111 ps at ss) before the late tap. Its
       wordline therefore falls 60 to 100 ps after SAE and after ISOB, and the two cells pull
       the isolated bitline about 150 mV further, about 0.06 pJ a read. The data is not at
       risk, since the cells pull the bitline that the latch pulls low.
     - low
     - A high-speed read measured 3.38 pJ against 3 pJ. Ending its wordline a stage earlier
       narrowed WLEN below what the decoder passes. Pair enables and a set-reset output latch
       cut every mode instead.
     - read_energy in every mode; cycle and checkerboard in high-speed mode, every corner
   * - T2
     - The split is now frozen when the wordline falls. The smallest split is at sf, 1.08 V:
       about 375 mV on the bitline and 275 mV on the sense nodes. A cell at -6 sigma of read
       current (sigma 5.7 % in 40 samples at sf, 0 C) leaves about 180 mV on the sense nodes,
       against 48 mV for six sigma of an 8 mV offset. The leakage of 15 idle cells droops the
       frozen split by under 0.1 mV/ns at ff, 70 C.
     - none
     - No fault.
     - offset, every corner; make crossings (cycle at the four crossings)
   * - T3
     - The smaller precharge (0.5 um, equaliser 0.3 um) restores a bitline from 0 V after a
       write in 0.80 to 0.93 ns and a sense node through the isolation gate in 1.43 to
       1.66 ns at ss and fs, against at least 7.5 ns of idle time at the 10 ns cycle.
     - none
     - No fault.
     - cycle: a read after a write at 10 ns, every corner

Third round: the wordline strap and the drawn column
----------------------------------------------------

The first case below came from a run on the drawn array, with the wordline's poly resistance
spread along its extraction. The other five came from a reviewer who had only the
specification and the revised plan and worked its Layout, Budgets and Model parts by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The wordline was unstrapped silicided poly, about 2.7 kohm across the 16 columns, and
       the capacitance-only extraction cannot see it. With that resistance spread along the
       extracted wordline the far column's high-speed speedup fell from 45.1 to 30.3 % at
       ff and 0 C, and its normal-mode bitline delay rose from 30 to 53 ps.
     - high
     - Built: every WLA and WLB has a Metal3 strap tied to its poly at the port pad left of
       the array, in the middle tie column and on a pad right of the array. The Elmore delay
       from the port to the worst pass gate is 2.4 ps strapped against 19.7 ps on the poly
       alone (design note "Drawn bit cell", section Wordline strap).
     - tests/test_wordline_elmore.py and tests/test_array_strap.py (a tie at every one of the
       48 places that the Elmore figure assumes); hs_bitline_speedup on the drawn array
   * - D2
     - A 1.5 mV limit on the drawn sense amplifier's offset with no mismatch fails on the
       schematic already, because the output latch moves the offset with the previous Q, and a
       constant shift cannot move sa_offset_sigma, so the stated reason for the row was wrong.
     - high
     - Built: sa_offset_mean_mv is the mean of the offsets searched from Q = 0 and from
       Q = 1 in one run (schematic at tt -2.4 and +4.1 mV, mean +0.86 mV). What remains of the
       mean is the layout's asymmetry, which comes off the read split.
     - sa_offset_mean_mv in signoff/column.toml; tests/test_bench_searches.py (a 10 mV shift on
       one column's bitline moves that state alone and the mean by half, with the right sign)
   * - D3
     - An input pair drawn A B B A in one diffusion gives SL both outer drains, about 0.6 fF
       more junction than SLB, 3 % of a sense node and about 3 mV over the common-mode dip.
     - medium
     - Built: each input device and each load is two fingers placed as a cross-quad, so each
       sense node owns one end diffusion of each quad. Where the two nodes cross they are point
       images of each other, and two small pads balance the couplings of the tail and VDD
       (design note "Drawn column: precharge, sense amplifier and write driver"). The total
       capacitance of SL and SLB (wire, junction and gate) agrees within 0.1 %.
     - sa_offset_mean_mv and sense_node_mismatch_pct (at most 1 %) in signoff/column.toml
   * - D4
     - The write driver's row needs a cell fighting it, and a bench that holds the schematic bit
       cell in a configuration of kind analog counts as schematic, so the row could never pass.
     - medium
     - Built: signoff/column.toml lists the drawn array, and its column_write bench writes
       against row 0's cells on the extracted array with all 16 drawn columns.
     - eq_residual_mv and write_pull_ps in signoff/column.toml
   * - D5
     - The strap's landing needs about 0.62 um between the middle tie column's two Metal2
       supply straps, which leave 0.21 um, and widening that column would shift columns 8 to 15
       by 0.41 um away from a column drawn at the old pitch, which no check would notice.
     - medium
     - Built, with a change: the plan moved the Metal2 supply straps out over the neighbouring
       cells' edges, but drawn that way each ran 52 um at 0.21 um from BL8 or BLB7 and doubled
       their capacitance (17.8 fF against 8.5 to 9.8 fF, design note "Wordline strap: the moved
       supply straps doubled two bitlines"). The middle tie column's supply straps run on
       Metal4 over the column instead, and the column keeps its 0.6 um. layout/column.py takes
       its x positions from array7t.py's column_origins().
     - tests/test_column_pitch.py (every column pin at the x of the array's foot label of the
       same name, and a wider tie column is caught)
   * - D6
     - The CI budget was already spent, and the drawn column adds signoff/column.toml and about
       770 couplings to every whole-macro run.
     - high
     - The column cells' couplings under 50 aF are moved to ground as the array's are, and the
       column's benches are short (a few nanoseconds, one wordline).
     - CI's CPU time, bench by bench, in the README

Review of the changes made while drawing
----------------------------------------

The changes to the plan made while drawing (supply straps on Metal4, a 0.2 um Metal3 strap,
the column cells' frame, and the column's two benches) were given to a reviewer with the
specification, the plan and a description of the changes only, who worked them by hand with
the kit's rules and sheet values. Nothing of high severity was found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A stuck output latch would make one search climb to +40 mV and the other fall to -40
       mV, a mean of zero that passes.
     - medium
     - Already so built: each search first tries both ends of the range and gives no figure
       when they do not read opposite values.
     - tests/test_bench_searches.py (a split outside the range gives no figure)
   * - E2
     - If trials ran in one transient, each trial would see the previous trial's Q.
     - medium
     - Already so built: every trial is a new transient from the same initial state.
     - tests/test_bench_searches.py (each state moves alone)
   * - E3
     - The mean's window is lopsided: the schematic sits at +0.86 mV, so a layout asymmetry
       of +0.65 mV fails and one of -2.35 mV passes.
     - medium
     - None: the limit is the plan's. The schematic's part of the mean is in the design note,
       beside the drawn figure.
     - sa_offset_mean_mv
   * - E4
     - Ideal sources on the other 15 columns' bitlines stood in for blocks, and one column's
       WEN is far lighter than the macro's 16.
     - medium
     - Built: column_write holds all 16 drawn columns, writes a whole word, and drives WEN from
       two sg13g2_nor2_2 cells as ctrl does. The write pull then misses (design note "Column
       write driver: the write pull misses its 150 ps at ss").
     - write_pull_ps, in signoff/pending
   * - E5
     - A missing equaliser or missing pull-ups would still read a small residual.
     - medium
     - Partly built: the residual is printed only when both bitlines are within 20 mV of VDD
       and the wordline is off when PCHB falls. A missing equaliser alone still passes, because
       the pull-ups restore both lines within the 1 ns.
     - tests/test_bench_searches.py (a 20 mV offset is read as 20 mV)
   * - E6
     - The bench did not state that the wordline and WEN fall before PCHB, or that the ties are
       off.
     - low
     - Built: the residual needs WLA0 below 10 % of VDD when PCHB falls, and every CTRLB is
       held high.
     - column_write
   * - E7
     - The middle tie column's supply stack of one cut a level is about 27 ohm per rail.
     - low
     - Built: two cuts at every level, about 14 ohm.
     - drc and lvs on array7t
   * - E8
     - A strap tie left out is invisible to LVS and to the extraction.
     - low
     - Built: a unit test finds every tie at the positions the Elmore figure uses.
     - tests/test_array_strap.py
   * - E9
     - SL and SLB cannot be exact mirror images where they cross in a cross-quad.
     - low
     - Built as the reviewer proposed: the crossings differ and small pads balance them. The
       sense_node_cap bench gives each node's total capacitance, and its row holds them within
       1 % (0.1 % drawn).
     - sense_node_mismatch_pct in signoff/column.toml; tests/test_bench_searches.py (1 fF on
       either node is read as 1 fF on that node alone)

Read energy in every mode
-------------------------

The row decoder's pair enables, the sense amplifier's set-reset output latch and the earlier
end of a read's wordline were given, as a description with their measured figures, to two
reviewers who had the specification and the plan and, for the latch, its netlist. They worked
them with scratch runs on the kit. Nothing of high severity was found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - N1
     - The first output latch with an inverter on Q had keepers at L = 0.3 um, which leak
       about five times more than at 0.13 um at ff, 70 C. Standby leakage rose to about
       2.4 nA per bit and more.
     - medium
     - Built: that latch was dropped. The NAND2 latch's pMOS and Q driver pMOS have L = 0.2 um,
       its nMOS 0.13 um. 2.21 nA per bit on the drawn cells.
     - standby_leakage
   * - N2
     - About 70 more transistors cost about 2 to 3 % on every whole-macro run.
     - medium
     - Accepted: the macro has 3,162 transistors against the plan's 3,200. CI's CPU time is in
       the README.
     - `make count`; CI's measured time
   * - N3
     - The figures given came from the schematic sense amplifier and no run combined the two
       changes.
     - low
     - Built: every figure in the design note comes from the drawn cells with both changes.
     - read_energy, function
   * - N4
     - The ratioed latch with an inverter on Q made SAE to Q 140 ps longer at ss.
     - low
     - Dropped with that latch. The read access is 2.16 ns at ss, 70 C.
     - read_access
   * - N5
     - The NAND2 latch follows the sense nodes at all times. If ISOB reopened about 1 ns
       before PCHB fell after a write, a sense node tied to the written 0 V bitline would trip
       the latch at sf, 1.32 V, 70 C, and Q would change on a write.
     - medium
     - None needed: at the end of a write ISOB falls just after PCHB (the sense nodes stayed
       above 1.07 V in the cycle bench at fs, 1.08 V), and at its start ISOB rises with WEN.
     - cycle: Q unchanged across writes, every corner and mode; make crossings
   * - N6
     - The latch's operating point is its balance point, so a bench that starts from the
       operating point sees 38 uA a column until it settles, in a random state.
     - low
     - Built: the leakage bench sets every output latch by .ic and checks it at the end; the
       offset benches set the previous Q the same way.
     - standby_leakage; sa_offset_mean_mv
   * - N7
     - The previous Q moved the offset by about 3.7 mV either way at ss.
     - low
     - Built: the sense input sits at the foot of each NAND's stack, where its load does not
       depend on the state: -0.70 and +0.23 mV at ss on the drawn cell.
     - sa_offset_mean_mv
