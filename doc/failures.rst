Design failures
===============

Each entry records a failure met while building ophfsk, its cause and the fix.

Preamplifier gain short at the fast corner
------------------------------------------

The first preamplifier (stage-one loads of 6 kohm, input pairs of 10/0.3 and 30/0.3) gave 12 V/V at 80 MHz at the typical corner and 8.2 V/V at the fast corner, against 20 and 14 V/V. These figures and the next two come from a design-time AC deck that is not kept in the project, with the bias cell, 200 ohms in each input leg and an estimated load of 5 kohm plus 400 fF in parallel with 100 fF on each output. The input pairs ran at gm/Id of about 15 and the first stage's gain was only 4.4. The first-stage loads were raised to 12 kohm and the input pairs widened to 20/0.3 and 45/0.3, which gives 21 V/V typical and 14.6 V/V at the fast corner with that load. Loaded by the real core, bench phase gives 21.4 and 14.4 V/V (``signoff run signoff/ophfsk.toml``).

Trim range saturated at both process ends
-----------------------------------------

With eight fixed units per cross arm, as planned, the trim search chose the end codes at the slow and fast corners and still missed 90 degrees (the slow corner needed 92.4 degrees at code 0, code 7 gave 87.9 degrees at the fast corner, in design-time AC decks of the core alone that are not kept in the project). The 2 x 2 um MIM unit moves by about 20% over the corners because of its edge term, not the 11.5% assumed. The arm was changed to six fixed units, so the codes span 0.67 to 1.44 of nominal. The slow and fast corners still use the end codes, so the range has no margin left, and the passive crossings are listed as open.

Checker stalled the transient
-----------------------------

The first PRBS run stopped with "Timestep too small" at the first clock edge after reset. The d_cosim instance had no delay of its own, so its outputs changed at the same instant as its inputs. The checker model now has a 100 ps delay, and the input bridges switch at half the supply.

PASS fell at the end of the clean stream
----------------------------------------

The clean PRBS run read PASS low although no bit was wrong. The stimulus ran two bits past the last compared bit by repeating the last bit, which broke the PRBS7 recurrence, and the checker counted an error at the first of them. The stimulus now continues the sequence and the run ends before any extra bit is sampled.

Reset released one bit early
----------------------------

With RST_N released on a bit boundary, the checker's first sample after the release was the last settling bit, so the fill took the wrong seven bits. RST_N is now released 50 ns after the boundary, between the checker's two samples.

Slicer hysteresis from the set-reset latch
------------------------------------------

The first set-reset latch put SN and RN on the upper nfet of each NAND stack. The load on SN and RN then depended on the latch state, and the resulting hysteresis turned every decision of a 1 mV input wrong. SN and RN now drive the grounded nfet of each stack, and every decision of a 1 mV input is right at the three corners in a design-time transient deck of the filter and slicer that is not kept in the project.

Slicer offset four times its budget
-----------------------------------

The first StrongARM (input pair 8/2, latch nfets 2/0.5, tail 2/0.15) had an input offset far above the 1.5 mV budget. Bench slicer_offset (``signoff sim signoff/ophfsk.toml slicer_offset --corner typical --samples 16``, the slicer behind the filter with a staircase of 0.25 mV a bit) put 4 of 16 samples outside the bench's range of -10 to 10 mV and the other 12 between -6.6 and 6.9 mV. The strong tail gave the input pair a large overdrive and a short integration, so the latch nfets' own offset reached the input almost undivided. The tail was weakened to 1/0.5, the input pair made 16/0.5 (8 um2, higher gm/Id) and the latch devices doubled. The same run now gives 2.15 mV (1 sigma, samples from -3.9 to 4.6 mV), and a 1 mV input is decided within 3.1 ns at the slow corner in the design-time slicer deck. That is still above the 2 mV budget of the architecture. The offset row of the specification is met with it (-1.62 to 1.86 MHz at 3 sigma), so the slicer is left as it is for now.

Checker silent after an ngspice reset
-------------------------------------

A transient, an ngspice ``reset`` and a second transient in one process left the checker's outputs low in the second run, and d_cosim reported that Icarus offered none of its ports. Icarus under d_cosim does not restart in the same ngspice process. Every bench therefore runs the trim search in a first ngspice process of its own and the transient with the checker in a second one.

No spare trim code at the slow and fast corners
-----------------------------------------------

With six fixed units of 2 x 2 um per cross arm, bench phase chose code 0 at the slow corner (89.8 degrees at 1.8 V and 27 C) and code 7 at the fast corner (91.3 degrees), so nothing was left at either end for the lag that the drawn core's wiring adds. The corners need cross-arm capacitances in a ratio of about 2.1 when counted in units, because the 2 x 2 um unit follows the MIM's edge term (0.03 to 0.35 fF/um) as well as its area term, and 3-bit binary steps cannot span that ratio with a code to spare at each end. The fixed part of each arm was made two 3.4 um square units, whose edge share is smaller, and the bit units 2 x 2.4 um, so a step is about 9 degrees at the slow end and 4 degrees at the fast end. Bench phase (``signoff sim signoff/ophfsk.toml phase --corner typical,slow,fast -j 3``) then chose codes 1, 3 and 6 on the schematic. This was the third arrangement of the arm, after eight and six fixed units of 2 x 2 um.

The drawn core then added 6 to 8 degrees at every code, mostly from the MIM cells' own plate-to-plate capacitance in the extraction, the top-plate spines and the coupling of each output to the other side's input, and the slow corner fell back to code 0 (87.2 degrees at code 0, bench lattice of ``signoff run signoff/disc_core.toml``). A first try at 3.0 x 3.0 um fixed units broke the drawn core, because the lattice cell places the top-plate tabs and the dummy straps from the unit's edges, and DRC and LVS failed. Only the unit's height is now changed, and the tabs start 1.0 um from the unit's centre, inside any height down to 2.6 um. The fixed units were shortened to 3.4 x 2.8 um on the extracted core, after a try at 3.4 x 2.6 um that chose the same codes but left the slow corner at 86.7 degrees. The extracted core now chooses codes 3, 1 and 6 at 90.0, 89.0 and 89.8 degrees at 1.8 V and 27 C. On the schematic the same arm chooses code 7 at the fast corner, which is expected because the schematic lacks the wiring load.

Lattice magnitude below its floor at the slow corner
----------------------------------------------------

The RF pair (20/0.15) and the level-shift sinks loaded each lattice output with about 40 fF against a cross arm of about 83 fF, and bench phase gave a lattice magnitude of 0.724 at 100 MHz at the slow corner, against the architecture's 0.75. The RF pair was narrowed to 12/0.15, which the step did not notice (238, 273 and 167 mV at typical, slow and fast), and the magnitude at the slow corner rose to 0.783 on the schematic (same run as above). On the extracted core it fell back to 0.738 (``signoff run signoff/ophfsk.toml``), because the wiring and the MIM cells' own plate capacitance add about 20 fF to each output, of which 8 fF goes to VSS. An RF pair of 8/0.15 left the step unchanged on the schematic (design-time run of bench step with ``--schematic`` at the three corners) but lowered the multiplier's tail node at the slow corner from 0.14 to 0.12 V (design-time operating point of the receive chain), so it was not taken, and the budget stays open.

The half-step bit of the self-calibrated trim put one more unit behind a switch on each lattice output, the switched unit on OUTN and its balance unit on OUTP, and the magnitude at the slow corner fell from 0.740 to 0.726 (``signoff sim signoff/ophfsk.toml phase --corner slow``). The balance unit is kept, because without it the two outputs would carry unequal loads in static operation, and the budget stays open.

LO swing short of its floor at the fast corner
----------------------------------------------

Bench step gave an LO swing of 245.8 mV with the 100 MHz tone at 20 mV input at the fast corner, against the architecture's 250 mV floor, because the preamplifier's gain there (14.4 V/V) sat on its own floor. The second-stage loads were lengthened from 17 to 18 um, which gave 254 mV on the schematic and left the multiplier's tail node at about 0.15 V at the slow corner (design-time runs of bench step at the three corners and an operating point of the receive chain at the slow corner). On the extracted core the same loads gave 248.4 mV (``signoff run signoff/ophfsk.toml``), because the core's own wiring adds about 23 fF to each preamplifier output. The loads are now 18.5 um (about 2.1 kohm), which gives 252.2 mV at the fast corner on the extracted core (``signoff sim signoff/ophfsk.toml step --corner fast``) and leaves the tail node at 0.127 V at the slow corner, against the 0.28 V of the architecture's headroom table. That budget is listed in signoff/pending. A length of 19 um gave 262 mV on the schematic but left the tail node at 0.13 V, deeper in triode at the slow corner, so it was not taken.

Bench bitcap lost its lattice cell
----------------------------------

Once the core was listed as one cell, bench bitcap stopped with "unknown subckt" for allpass, because signoff supplies only listed cells and allpass is no longer one (``signoff sim signoff/ophfsk.toml bitcap --corner typical --schematic``). The deck now includes the lattice's own netlist from the build, and the same run gives the bit capacitances listed in the README.

Offset run four times longer on the extracted core
--------------------------------------------------

The first ``signoff run signoff/ophfsk.toml`` on the extracted core took 38 minutes, of which each of the 40 offset samples took about 350 s on a loaded machine. The offset and PRBS transients limited the time step to 50 ps. A two-sample offset run at the slow corner with a 100 ps limit gave identical flips, slopes and offsets in half the time (``signoff sim signoff/ophfsk.toml offset --corner slow --samples 2``), so both decks now use 100 ps, and CI took 1283 s.

Model levels off at the tones
-----------------------------

The first cut of the real-number model took the preamplifier's pole ahead of its tanh, and the lattice as its own roll-off followed by an all-pass. At the typical corner it gave 128.6 mV for the 60 MHz tone against 119.4 mV on the transistors, and the lattice form put the tone lags at 70.3 and 107.4 degrees against 73.96 and 102.52 degrees from the phase deck. The second-stage pair limits ahead of its load pole, which then removes the limiter's third harmonic, so the tanh now comes first. The lattice is now k(1 - s a)/(1 + s b), solved from the 80 MHz lag and the two magnitudes, which gives 74.03 and 102.44 degrees. A lumped delay of the multiplier's RF path (about 70 ps) was added to fit the core's tone runs. The model then agrees with the transistor step within 2.1% at every corner (bench model).

Circuit fault stopped the model's fit
-------------------------------------

The first circuit fault aimed at the model drew the preamplifier's input coupling capacitors 2.2 x 2.2 um instead of 22 x 22 um. At the fast corner the preamplifier's swing no longer compressed over the fit's input levels, the limit fit stopped, and bench model exited with an error, which would count as a crash and not as a catch. The fault now narrows the second stage's tail instead, which leaves the stage limiting at a tenth of its level, so the fit runs and the model's step fails its row at every corner tried (12.0 and 5.5 mV at typical and fast). The fit still stops on a preamplifier that does not limit, because the model's limit is then unknown.

Model bench over its time budget
--------------------------------

The plan gave the model bench 90 s a corner. It takes 116 to 131 s, because the transistor step of bench step alone takes about 120 s at the typical corner, with the block runs in a second process beside it.

Slicer clock left floating in the model's block decks
-----------------------------------------------------

The model bench's core and preamplifier decks loaded the filter with the slicer but drove no CLK, so the slicer's clock gate floated. ngspice warned of a singular matrix at node clk and fell back on gmin stepping, and the filter pole fitted from the AC run read 13.3 MHz at the typical corner. Both decks now hold CLK low, as bench phase does. The filter pole reads 14.5 MHz, the baseband -3 dB frequency rises from 8.0 to 8.3 MHz at typical and from 10.1 to 10.6 MHz at fast, and the model's step error moves from 0.80, 0.84 and 2.07% to 0.86, 0.98 and 2.10% (``signoff sim signoff/ophfsk.toml model --corner typical,slow,fast -j 3``).

Long benches over the CI time
-----------------------------

A clean clone's CI took 1787 to 2638 s on 8 cores, about 330 core-minutes. Each bench was timed at one corner on a loaded machine (``signoff sim signoff/ophfsk.toml BENCH --corner typical``, CPU time from ``/usr/bin/time``): prbs 190 s, prbs_5mv 192 s, corrupt 372 s, step 174 s, model 169 s, phase 6 s, and offset 222 s a mismatch sample at the slow corner. The 40 offset samples alone came to about 150 core-minutes, because each sample ran the centre and the sample over a 41-step chirp from 72 to 88 MHz after a settling time of 1 us.

The time step limits were the first cut. The step deck went from 50 to 100 ps, which moved the typical step from 238.33 to 238.37 mV and the ripple from 7.56 to 7.55% and took 76 s a corner (``signoff sim signoff/ophfsk.toml step --corner typical,fast -j 2``). The model bench's transistor step uses the same deck. The PRBS deck, which also serves prbs_5mv and corrupt, went from 100 to 200 ps: the eye at 5 mV moved from 17.75 to 17.79 mV at typical and from 8.10 to 8.16 mV at fast, with errors and flags unchanged, in 96 s a corner (``signoff sim signoff/ophfsk.toml prbs_5mv --corner typical,fast -j 2``).

Bench offset now sweeps 16 steps from 77.6 to 83.6 MHz after 0.5 us, on the same 0.4 MHz grid, with a 200 ps limit, which takes 47 s a sample (``signoff sim signoff/ophfsk.toml offset --corner slow --samples 2 -j 2``). A flip that does not lie inside the window fails the sample. The same two samples gave offsets of 0 and -0.4 MHz with the old chirp and -1.2 and -0.4 MHz with the new one. A settling time of 1 us and a 100 ps limit left the new chirp's offsets at -1.2 and -0.4 MHz and moved the centre from 81.0 to 80.2 MHz, so the settling time shifts the centre and the sample alike. A single sample's figure depends on the chirp because the flip is placed by the count of zero decisions, and near the threshold the 2f ripple toggles decisions according to the tone's phase at each clock edge, which changes with the chirp's start. The row's 3-sigma figure therefore carries this measurement spread as well as the circuit's offset.

With every cell drawn, the extracted netlists split each multi-finger device into its fingers and keep the dummies, and the same benches took about twice as long: 108 s a sample for bench offset and 215 s for prbs at typical, with the other runs on the machine paused (``signoff sim signoff/ophfsk.toml offset --corner slow --samples 2 -j 2`` and ``prbs --corner typical``). The first whole ``signoff run signoff/ophfsk.toml`` on the drawn cells took 10,064 s of CPU while another long run shared the machine. Three more cuts were then made, each checked against the previous setting on the drawn cells:

- Bench offset at a 400 ps limit: the same flips (79.8 MHz for the centre, 79.4 and 79.8 MHz for two samples) and slopes within 0.2%, in 67 s a sample.
- The PRBS deck at 300 ps: the eye at 5 mV moved from 20.61, 25.97 and 10.40 mV to 20.72, 26.20 and 10.44 mV at the three corners, with errors and flags unchanged (``signoff sim signoff/ophfsk.toml prbs_5mv --corner typical,slow,fast -j 3``). A 400 ps limit moved the 10 mV eye at typical by 0.8 mV and was not taken for the PRBS deck.
- Bench step and the model bench's transistor step hold each tone for 1.0 us instead of 1.5 us. The step, the tone levels, the LO swings and the ripple came out the same to the printed digit at the three corners (``signoff sim signoff/ophfsk.toml step --corner typical,slow,fast -j 3``), because the baseband and the coupling networks settle within 0.6 us.

The CPU time of one run of each bench before and after, at the typical corner (offset: a sample at the slow corner), from ``/usr/bin/time`` around ``signoff sim signoff/ophfsk.toml BENCH --corner typical``. Before is the signed-off design with its schematic leaves on a loaded machine, after is the drawn cells with the seven runs at the same time on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
   * - prbs
     - 190
     - 155
   * - prbs_5mv
     - 192
     - 154
   * - corrupt
     - 372
     - 283
   * - step
     - 174
     - 137
   * - model
     - 169
     - 164
   * - phase
     - 6
     - 11
   * - offset, a sample
     - 222
     - 68

The centre of bench offset moved from 80.6 to 79.8 MHz at the slow corner once the cells were drawn, and one sample of the first run on the drawn cells flipped at 78.2 MHz, on the edge of the window then in use (77.6 to 83.6 MHz). The window was moved to 76.8 to 82.8 MHz, which leaves 3 MHz on either side of the centre.

The half-step bit of the self-calibrated trim then raised the lattice lag by about 0.9 degrees at every code, and the centre fell to 78.2 MHz (``signoff sim signoff/ophfsk.toml offset --corner slow``, 40 samples). The lowest sample flipped at 77.4 MHz, with only the two decisions below it that the bench needs on the 0 side. The window was moved to 75.2 to 81.2 MHz, about the new centre.

With every cut in place and all six configurations, a clean clone's ``bash .ci/run`` with an empty HOME took 1163 s on 8 cores and 6,933 s of CPU (115.6 core-minutes, from ``/usr/bin/time``). The spec check of signoff/ophfsk.toml took 878 s and its faults 264 s.

Slicer offset above its budget
------------------------------

With the input pair at 16/0.5, bench slicer_offset gave 2.15 mV (1 sigma over 16 samples) against the architecture's 2 mV. The pair was widened to 24/0.5 in six fingers (12 um2 a device), and the same run gives 1.8 mV, with samples from -3.1 to 3.9 mV (``signoff sim signoff/ophfsk.toml slicer_offset --corner typical --samples 16 -j 2``). On the drawn slicer and filter the same run gives 1.28 mV, with samples from -1.1 to 3.1 mV. The extraction splits the pair into its fingers, each with its own mismatch draw, so that figure averages over more draws than the schematic's and may read low.

Baseband bandwidth above its band at the fast corner
----------------------------------------------------

The fitted baseband -3 dB frequency was 6.8 and 10.6 MHz at the slow and fast corners against the architecture's 5 to 10 MHz, because the resistors and MIMs are both low at the fast corner and both high at the slow one. The filter's shunt MIMs went from 16 x 16 to 19 x 19 um, which gives 5.8 and 9.1 MHz (``signoff sim signoff/ophfsk.toml model --corner slow,fast -j 2``), with the model's step error at 1.25 and 2.12%. On the drawn cells bench model gives 5.5, 6.8 and 8.6 MHz at the slow, typical and fast corners (``signoff run signoff/ophfsk.toml``).

The 100 MHz tone weak at 10 mV
------------------------------

Over the PRBS run at 10 mV, the slicer input settled near 90 mV for the 60 MHz tone and 65 mV for the 100 MHz tone at the typical corner, and that tone set the eye. Design-time bench tones holds each tone at 10 mV for 1.2 us and prints the settled slicer input and the spread between the two tones as a share of the larger (``signoff sim signoff/ophfsk.toml tones --corner typical,slow,fast -j 3``). With the new filter and slicer it gave 27.1% at typical and 19.0% at fast. The preamplifier's gain fell from 24.7 to 19.8 V/V between the tones, and stage 1 (12 kohm loads) was the larger part of the roll-off. The attempts, as typical and fast spreads:

- Stage 1 at 150 uA with 30/0.3 devices and 7.7 kohm loads, the same drop: 18.9 and 11.6%.
- Stage 2's pair shortened from 0.3 to 0.15 um, halving its gate load on stage 1: 21.6 and 11.8%; with the stage 1 change, 15.6 and 6.4%.
- Stage 1 at 200 uA with 40/0.3 devices and 5.8 kohm loads, with the shorter stage 2 pair: 12.9 and 3.7%, and 26.7% at slow.
- The same with the second-stage loads at 16 and 14 um: 14.8 and 16.4% at typical, 27.8 and 29.5% at slow, 3.6 and 3.1% at fast.

The third was kept. With the lattice sinks at 5 uA (below) the spread is 11.0, 22.8 and 1.9% at the typical, slow and fast corners, and the preamplifier's gain at 60, 80 and 100 MHz is 28.3, 26.5 and 25.0 V/V at typical (bench phase). At the slow and typical corners the LO port limits at 10 mV (LO swings of 370 and 326 mV at slow), and the spread follows the RF port's amplitude, which falls between the tones by the preamplifier's roll-off (1.15 at slow) times the lattice's (1.13). A flat RF amplitude would need a preamplifier that rises by about 10% from 60 to 100 MHz. A source-degenerated peaking stage would give that, but a hand calculation puts its cost at about 30% of the stage's gain at 100 MHz, which the LO floor at the fast corner cannot spare within the supply current's stretch goal, so it was not simulated. On the drawn cells the spread is 16.1, 25.6 and 7.7%, because the extracted preamplifier loses 5 to 8% of its gain at 80 MHz to wiring capacitance. The budget stays open in signoff/pending. On the schematic leaves the eye at 10 mV rose from 60.9, 67.5 and 31.3 mV to 75.4, 72.5 and 44.5 mV at the typical, slow and fast corners, and the eye at 5 mV from 17.8, 25.0 and 8.1 mV to 25.8, 35.0 and 12.2 mV (``signoff sim signoff/ophfsk.toml prbs --corner typical,slow,fast -j 3`` and the same for prbs_5mv, on the schematic leaves and the extracted core). The supply current at typical rose from 0.687 to 0.780 mA.

The half-step bit of the self-calibrated trim raised the lattice lag by about 0.9 degrees at every code, which lowers the 60 MHz tone's level and raises the 100 MHz tone's, and the spread on the drawn cells fell to 7.1, 16.0 and 2.7% (``signoff sim signoff/ophfsk.toml tones --corner typical,slow,fast -j 3``). The typical and fast corners now meet the 10%, and the slow corner stays open.

Multiplier tail in triode at the slow corner
--------------------------------------------

The multiplier's tail node sat at 0.127 V at the slow corner on the extracted core, against the 0.28 V of the architecture's headroom table, and the tail device's Vdsat there is 0.153 V. Design-time bench headroom prints the chain's operating point with the corner's code, and the tail's margin over its Vdsat (``signoff sim signoff/ophfsk.toml headroom --corner slow,fast -j 2 --schematic``). With the new preamplifier it gave 0.146 V at slow, 7 mV below Vdsat. The attempts:

- The lattice's level-shift sinks from 2/1 to 2/2, so 5 uA and a 0.1 V shift: 0.216 V, 63 mV above Vdsat. The RF pair keeps 0.19 V above its own Vdsat at slow and 0.135 V at fast, where the quad's Vgs is largest. From the kit's mismatch coefficient, the sinks' share of the RF port's DC offset falls from about 4.8 to 1.7 mV (1 sigma) with the larger device and the smaller current.
- The same with the second-stage loads at 16 um instead of 18.5 um: 0.255 V, but the LO swing at 10 mV falls from 239 to 222 mV at typical.
- The RF pair narrowed from 12 to 10 um: the tail falls to 0.204 V (0.187 V at 8 um).

The first was kept. The drawn lattice's sink devices are 1 um longer and sit 0.5 um further from the outputs, and ``signoff run signoff/disc_core.toml`` still passes with both layout faults caught. The budget stays open in signoff/pending at 0.216 V on the schematic.

Lattice magnitude at the slow corner
------------------------------------

With the sinks at 5 uA, bench phase gives a lattice magnitude of 0.740 at 100 MHz at the slow corner on the extracted core, against the 0.75 floor. An RF pair of 10/0.15 (units 2.5 um wide, drawn 0.25 um nearer the channel, DRC and LVS clean) gave 0.753, with codes 3, 1 and 6 and lags of 89.5, 87.4 and 91.2 degrees, and a step of 250, 281 and 193 mV (``signoff sim signoff/ophfsk.toml phase`` and ``step``, three corners). It also cut the 100 MHz tone at 10 mV from 89 to 83 mV at typical and raised the tone spread from 11.0 to 19.7% (bench tones), because the narrower pair is more linear and the RF port's amplitude then counts more. The 12 um pair was kept, since the eye is set by that tone, and the budget stays open. The earlier attempts are in the entry on the lattice magnitude above.

Mismatch at 5 mV
----------------

Without mismatch the fast corner's eye at 5 mV was 8.1 mV, while the offsets at the slicer spread by about as much from die to die. ``make mismatch`` runs bench prbs and bench prbs_5mv on 16 fixed-seed mismatch samples at the slow and fast corners (``signoff sim signoff/ophfsk.toml prbs --corner slow,fast --samples 16`` and the same for prbs_5mv). The eye is taken at the slicer's input, so it leaves out the slicer's own offset, and a sample can make errors with a small positive eye.

.. list-table::
   :header-rows: 1

   * - Design
     - Bench
     - Slow: samples without error, worst eye (mV)
     - Fast: samples without error, worst eye (mV)
   * - before the budget changes, schematic leaves and extracted core
     - prbs (10 mV)
     - 16 of 16, 56.2
     - 16 of 16, 14.6
   * - before the budget changes, schematic leaves and extracted core
     - prbs_5mv (5 mV)
     - 16 of 16, 3.5
     - 10 of 16, -10.1
   * - drawn cells
     - prbs (10 mV)
     - 16 of 16, 54.6
     - 16 of 16, 26.4
   * - drawn cells
     - prbs_5mv (5 mV)
     - 16 of 16, 2.4
     - 14 of 16, -1.5

The run before the changes used a copy of the design as it was then signed off, with the PRBS deck at 200 ps, and the run on the drawn cells used the deck at 300 ps. Before the changes the six failing samples at the fast corner made 33 or 38 errors each. On the drawn cells two samples at the fast corner still fail, with 18 and 38 errors. The 5 mV row is a stretch row on the nominal die and holds at every corner, so these misses are recorded and gate nothing. The 10 mV row holds in every sample at both corners.

Drawn slicer stuck at one
-------------------------

The first drawn slicer decided every bit as 1 in bench slicer_block while its schematic passed, so the layout added more than 4 mV of offset. The clock coupled unevenly into the latch's SN and RN nodes (0.45 fF apart) and into DP and DN (0.17 fF apart): the clock buffer sat beside the SN and RN straps, RN ran nearer the reset clock bar, and one drain strap was 1.2 um longer. The latch halves were moved to the ends of the top row, the drain straps made equal and the two input rows given a shared gate channel, and a crossing of SN under RN on metal1, which added 0.05 fF to SN, was replaced by straight SN and RN lines between two grounded metal2 shields. A track order with DN on the outer edge of one row, next to the tail's clock bar, was put back to TAIL outermost. Every pair of INP/INN and SN/RN nets now differs by less than 0.008 fF in the extraction, and the drawn slicer switches at -0.12, -0.07 and -0.17 mV at the typical, slow and fast corners in a fine input ramp on its extracted netlist, a design-time deck that is not kept.

The first slicer_block deck measured the CLK-to-DATA delay at every change of input, and on a slicer stuck at one that measure found nothing, so signoff voided the run instead of failing the row. The delay is now measured only where DATA changed, and counts as a whole period where it did not.

Drawn cells, DRC and LVS
------------------------

These were met while drawing the cells and mended before their configurations passed (``signoff run signoff/NAME.toml``):

- Filter, LVS: the series strips were first shortened to make up for the contact heads, and signoff's LVS compares the merged resistor length within 1% (84.9 against 86 um). Each strip is now drawn at exactly 43 um.
- Filter, DRC (capm.2a, capm.2b_a, capm.11, m4.2): Tcl divided the integer MIM side as an integer, so the two MIMs came 0.4 um apart. The side is now taken as a floating-point number, with 1.3 um from the via stack to the plate.
- Bias, DRC (capm.8, via2.4): a bottom-plate via2 sat under the capm edge. It was moved to the metal3 strip between the two capacitors.
- Preamplifier, LVS: with ``snake 1`` the kit's resistor generator leaves the end contacts bare, so the 85 um bias resistors were open. The script now paints local interconnect, mcon and metal1 over both ends.
- Preamplifier, DRC: a stage 1 drain strap stopped 0.03 um short of its via through a sign slip, and the axis VDD tie came 0.01 um from the load pads. Both were mended.
- Slicer, DRC: the generated pfets' own n-wells reached 0.1 um past the drawn well (nwell.2a), a VSS edge strap came 0.13 um from DATA's via2 pad, and the contact arrays of the side taps and the bottom rail's tap were too close. The drawn well was enlarged by 0.2 um each way, the straps were moved over the side taps, and the side taps now start above the rail's contacts.

Core faults built every cell
----------------------------

The layout faults of signoff/disc_core.toml were built with ``make layout``. Once that target drew every cell, the faults' builds failed on a copy taken while a cell script was still missing, which counts as no catch. The two faults now build ``make build/layout/disc_core.gds`` alone.

Calibration tone placed on the schematic
----------------------------------------

The first calibration runs put the tone at 76 MHz. On the schematic (``signoff sim signoff/ophfsk.toml cal --corner typical,slow,fast -j 3 --schematic``) the slicer inputs during the search placed the discriminator's zero at 91.7, 92.7 and 91.5 degrees of 80 MHz lag at the typical, slow and fast corners, which pointed to a tone nearer 78 MHz. On the drawn core the same run without ``--schematic`` placed it at 90.5, 90.7 and 90.8 degrees, and the typical corner ended on code 5 (87.9 degrees) where code 6 (91.0 degrees) was nearer. The wiring of the drawn core moves the discriminator's zero against the lattice lag by 1 to 2 degrees, so the schematic cannot place the tone. The tone is now 74 MHz, set on the drawn core, and the same run finds the nearest code at every corner.

Fault patches stopped applying after the half bit was drawn
-----------------------------------------------------------

The first ``signoff run signoff/disc_core.toml`` with the half bit drawn ended in a faults error, because trim_pins_swapped.patch no longer applied to the changed pin line of layout/disc_core.tcl. Both layout patches were made again against the new scripts with the same slips, and the next run catches both (phase_lag at 110.3 degrees at the slow corner for trim_switch_bypass, and an LVS mismatch of bits 0 and 1 for trim_pins_swapped).

Trim controller unknown after a power-up with CAL high
------------------------------------------------------

The reset test of the logic first powered up a variant with CAL already high, and its CODE and CAL_DONE stayed unknown. CAL low is the only thing that clears the controller, because RST_N acts on the checker alone, and a random state of its flops can look exactly like a finished search, so no logic can tell them apart. The datasheet therefore requires CAL low at power-up, and the reset test holds CAL low for the first nanosecond before it raises CAL in the variants that run a search. A control instance powered up with CAL high shows that its outputs stay unknown, so the test does see them.

Icarus traps in the logic's testbenches
---------------------------------------

Icarus 13 stopped with an internal assertion (eval_tree.cc) where a string parameter set with -P was compared in a generate if, and printed blanks for a ?: between strings of different lengths. The parameter is now untyped and the strings are chosen with if and else. An ```include`` of a corner's fit inside #( ) on one line gives "macro expansion cannot be directive keywords", so each fit file is included on a line of its own. $dist_uniform returns 0 as the first draw for seeds 1 to 7, so the model's calibration run spreads the tone's phase over the searches with a golden-ratio sequence instead of a seeded draw.

A fault looked uncaught in a copy inside the repository
--------------------------------------------------------

To check the new controller fault by hand, the project was copied under build/ and the patches applied there with git apply, which silently skipped checker_pass_recovers.patch because the copy lies inside the repository's own work tree, so that fault looked uncaught. The copy is patched with patch -p1 instead. signoff applies each fault to its own copy and catches both.

Output bound on the trim code cut the slack
-------------------------------------------

The first constraints put a 10 ns bound on the paths from CAL and TRIM to CODE, which cut the worst setup slack of the logic to 7.10 ns at the slow Liberty corner (bench flow). The paths now fall under the same 50 ns output bound as the checker's outputs, which also brings a code set on a falling edge to the all-pass before the next decision.

Lattice deck run by hand read high
----------------------------------

The lattice deck run by hand with ngspice gave lags 0.4 degrees above those of signoff, because signoff's start-up file sets ngbehavior=hsa. With the same .spiceinit in the run folder the figures agree, so design-time decks are run through ``signoff sim`` or with that file.

Calibration bench over the CI time
----------------------------------

The first clean-clone CI with bench cal (``bash .ci/run`` with an empty HOME, 8 cores) took 1240 s of wall time and 7,834 s of CPU (130.6 core-minutes, from ``/usr/bin/time``), 40 s over the 20 minutes that the drawn macro's CI was held to. The spec check of signoff/ophfsk.toml took 954 s and its faults 267 s, against 878 and 264 s before. signoff starts the cal runs after the benches of the locked rows, so the spec check ended with the three cal runs alone on the machine for about two minutes. Two cuts of the bench were tried at the three corners, each timed with ``/usr/bin/time`` around ``signoff sim signoff/ophfsk.toml cal --corner CORNER`` with other runs beside it:

- CAL raised at bit 2 instead of bit 10 and 3 settling bits before the PRBS instead of 8, which shortens the transient from 12.5 to 11.1 us. It took 249 s at the typical corner against 250 s, found the same codes with no errors, and was not taken, because it saves nothing measurable.
- A 400 ps step limit in place of 300 ps. It took 216 to 230 s a corner against 248 s at the fast corner, found the same codes with no errors, and moved the eyes by up to 0.6 mV. It was not taken, because the PRBS deck keeps 300 ps for its eye (see "Long benches over the CI time") and the 30 s it saves on the end of the spec check would still leave CI over 20 minutes.

The CI time stays listed in signoff/pending.

Receive chain drawn as one cell
-------------------------------

The first DRC of the drawn receive chain (``signoff run signoff/ophfsk_rx.toml``) failed capm.2b_a and capm.11, because the via stack that ties the south VSS shield of the NBIAS run put metal3 0.75 um from the bottom plate of a MIM in the turned bias cell, where the rules ask for 1.2 um from the plate and 1.34 um from the MIM. The tie now sits 1.25 um above the plate, and the NBIAS run moved up 0.2 um to keep the metal4 spacing. A met2.2 error followed from the via that drops the NBIAS run onto the core's NBIAS pin, which left a 0.1 um notch to the core's own NBIAS channel just above the pin. The via now sits at the pin's top, where its pad merges with the channel. The top script's first probe of the preamplifier's bias tracks read their rectangles with ``select save``, which left "Magic error: writing out-of-date timestamp for __SELECT__" in the build log. The probe now selects metal2 along the net's east edge, and the log is clean. LVS matched at the first attempt.

Offset bench and CI time with the chain drawn
---------------------------------------------

The drawn receive chain adds its own configuration and three power-down benches to a CI that already took 1240 s (see "Calibration bench over the CI time"). Three of the existing runs were made shorter, each checked against the previous setting:

- Bench offset ended its transient 0.2 us after the last chirp step, although the last decision reaches DATA 20 ns after it. It now ends 30 ns after the step. Four samples at the slow corner gave the same flips and slopes to the printed digit as before (``signoff sim signoff/ophfsk.toml offset --corner slow --samples 4 -j 4``, centre 78.2 MHz, offsets -0.8, 0, -0.4 and -0.8 MHz).
- Bench step also ran a second transient at 10 mV that printed only the LO swing at 10 mV, which no row uses and bench tones prints with longer holds. It was removed, so that bench step and the preamplifier fault that reruns it take one transient a corner.
- Bench corrupt held the 60 MHz tone over the whole 81-bit stream. It now ends three bits after the compare at which a clean stream raises PASS (66 bits), which keeps the case of design review D3.

A larger step limit for bench offset was tried and not taken. At 600 and 800 ps the centre without mismatch moved from 78.2 to 77.8 and 77.4 MHz (the same four samples), so the 400 ps limit stays. With these cuts, the drawn chain, its configuration and the power-down benches, a clean clone's ``bash .ci/run`` with an empty HOME took 1158 s of wall time on 8 cores and 8,162 s of CPU (136.0 core-minutes, from ``/usr/bin/time -v``). The spec check of signoff/ophfsk.toml took 952 s and its faults 184 s, against 954 and 267 s before, and the checks of signoff/ophfsk_rx.toml, which ran beside it, took 180 s together.

Power-down benches
------------------

The first cut of bench cal_wake stopped with "time reversal" from d_cosim at the fall of CAL, with a 300 ps step limit. CAL's fall clears the trim controller without a clock edge and Icarus answers at once, and when ngspice then rejects a step longer than d_cosim's 100 ps delay it has to go back behind a time that Icarus has already passed. The fall of CAL is now drawn in ten segments of 100 ps, each a breakpoint, so that every step through it is within the delay. A 100 ps limit over the whole run also worked, but took 395 s a corner on the extracted chain.

Bench standby first held the 100 MHz tone before the stop, so that DATA held a 1. In runs with no clock at all, the latch that the operating point leaves metastable resolved to 1 at the fast corner whatever the tone, and towards the input tone's decision at the other corners, so a held 1 would show little. The bench now decides on the 60 MHz tone and turns the input to the 100 MHz tone for the first microsecond after the stop. It also took 208 s a corner on the extracted chain, because a 400 ps limit over 20 us is about 50,000 steps. The input now comes to rest 1 us after the stop and the step limit is 10 ns. At the typical corner the decisions are the same and every current agrees with the 400 ps run within 0.03% (0.2755 uA 10 us after the stop in both).

Bench wake counts its wake time on DATA alone, and the simulated slicer has neither offset nor noise, so it decided an input of 0.08 mV right. The run of zeros of the PRBS right after the bias step also had the sign of the settling chain. The bench therefore also prints wake_margin_us, the start of the first 32 right bits with at least 6 mV at the slicer, about three sigma of the slicer's offset behind the filter.

DATA left unloaded once the chain was drawn
-------------------------------------------

The estimated wire loads that the receive chain carried until it was drawn included 5 fF on DATA, which stood for the wire to the logic and the logic's input. Both lie outside the drawn macro, so the extraction of ophfsk_rx does not replace that load, and the first runs on the drawn chain drove DATA into nothing. The 5 fF now sits on DATA in the macro's SPICE level beside the logic, and in the decks that drive ophfsk_rx alone and read its decisions or current (step, offset, standby, wake, supply_sweep), as the slicer's own deck has it.

CI over 20 minutes on a slower run of the host
----------------------------------------------

A second clean-clone CI, after DATA was loaded again, took 1260 s of wall time and 8,727 s of CPU against 1158 s and 8,162 s for the first. Every bench took 5 to 20% longer, bench logic and bench flow included, which the change does not touch, so the host itself ran slower. Two more cuts were made so that the 20 minutes hold with room for such a run:

- The step deck, which bench step, the model bench's transistor step and the preamplifier fault on row step use, went from a 100 ps to a 200 ps step limit. At the three corners the step moved from 245.15, 276.93 and 187.01 mV to 245.32, 277.08 and 187.13 mV, the ripple by at most 0.04 points and the LO swings by at most 0.6 mV, in 167 s of CPU for the three corners together (``signoff sim signoff/ophfsk.toml step --corner typical,slow,fast -j 3``).
- Bench cal runs its AC pass over the sixteen codes beside the transient, not ahead of it, because the cal runs are the last of the spec check.

Running the two searches of bench cal_wake as two transients side by side was tried and not taken. One corner took 229 s of CPU and 129 s of wall time alone on the machine (``signoff sim signoff/ophfsk.toml cal_wake --corner slow``), against about 137 s of CPU for the single transient. The third clean-clone CI, with both cuts (commit ce429d8), took 1269 s of wall time and 8,886 s of CPU (148.1 core-minutes). Its faults took 123 s against 179 s, but bench offset took 3,277 s of run time against 2,840 s and bench prbs 967 s against 744 s with nothing changed in either, so the host ran slower again and the spec check took 1120 s. The CI time stays listed in signoff/pending. The largest part left is bench offset, whose 40 samples each run the corner's centre without mismatch again, as the architecture asks (the centre found in the same run).

