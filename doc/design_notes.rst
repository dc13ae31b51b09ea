Design notes
============

Each failure we met while designing the first cut, with its cause and the fix that went in. Every
figure here is from the schematic, and the bench and corner that gave it are named.

Trim mirror (trimdac)
---------------------

Operating points that never converged
   With behavioural sources on the code bits, every operating point of the trimdac bench failed
   direct Newton and quietly fell back to a transient, which once printed a line regulation of
   831 %/V. Plain DC sources behind the kit buffers, nodesets on pg, vcas and nb only, and
   gmin = 1e-14 fixed it. Nodesets on the unit drains made it worse.

Solver noise on the step
   The solver holds pg only to its tolerance, and at a unit gm/ID of 28 that put about half a
   percent of a step of noise on every code. The bench divides IOUT by the fb current of the same
   operating point, since both come from units on pg, which leaves a flat 0.975% step
   (trimdac bench, every corner).

Line sweep from a cold start
   Operating points at 1.08 V and 1.32 V started too far from the nodesets and failed. The bench
   now sweeps VDD from the nominal supply outwards.

Whole-code transient
   One transient through all 64 codes took 70 to 80 CPU seconds and pg had not settled at the
   sample points, so the bench uses one operating point a code.

Trim comparator (icomp)
-----------------------

No room for a pMOS common-gate
   The channel load (2/4 um at 100 nA) sits at 0.10 to 0.22 V, so a pMOS common-gate input would
   need its gate below ground. Both pins are now held at a load-replica voltage by nMOS
   common-gates, folded onto the decision node by a pMOS pair.

Self-fed bias
   The comparator's first bias loop had a dead state, ran away at one sizing and settled slowly.
   A fixed bias from a triode MOS resistor replaced it.

Gate leakage on the balance node
   The test sink pair leaks about 3.5 nA through its gates (about 8 pA/um2 at 0.69 V), which
   gave a -3.5% offset while it came from the balance node. A follower now drives those gates.

Ringing pin loop
   The follower made the pin loop ring with a period near 100 us. A MOS resistor and MIM
   capacitor zero damps it, with the resistor on the ground side and its gate on en, because its
   gate leakage from VDD otherwise reached the node.

Trim steps kicking the replica bias
   Each trim-current step moved vb through the 4 pF gate of the trim-side common-gate, so the
   pin moved by millivolts and the 20 pF pin took nanoamps. vb is now buffered by a follower with
   a replica of its VGS.

Drain-voltage sensitivity of the common-gates
   About 1% of offset per 0.1 V at the decision node came from the common-gates' drain
   voltages. A diode on the pin side and its copy on the decision side give both the same drain
   voltage at every corner.

Leaky inverter input
   An nMOS input on the decision node leaked about 0.2 nA at tt. The first inverter has a pMOS
   input.

Latch flipping during auto-zero
   The latch after the inverters flipped while az was high. Wire-estimate capacitors on its
   nodes and an az switch driven by a delayed az, so that the latch closes first, fixed it.

Off current
   Gate leakage and the leakage of large nMOS at VGS = 0 kept the comparator drawing current
   when off. Gates moved to en and series switches were added, for 0.17 nA off at tt (icomp
   bench).

Offset in mismatch
   In a 5-sample mismatch run at tt the first comparator's input offset spread over -0.69 to
   +0.94% (icomp bench), and in the whole-macro run two of ten samples trimmed 2.1 and 3.0% away
   from the forced current. Summing the pairs showed that the kit's width and length errors
   (4 nm and 2 nm a device, which do not shrink with area) dominated, not VTH: on 2 um wide
   devices they are 0.2% of current each, however long the channel. The sinks and the pMOS
   mirror pair are now chains of series segments, each with its own draw, and the sink area is
   doubled. The budget falls from 0.63% to 0.26% sigma, and ten samples at tt gave 0.22% sigma
   over the nine that ran (icomp bench).

Oscillating pin loop with larger sinks
   Four times the sink area made the pin loop oscillate with a 25 us period, so the sinks grew
   only by two.

Ringing at ss after a large bit
   At ss the bit after a 30 nA difference decided after 24.9 us, and wrongly. A shorter zero
   resistor (l 70 um instead of 100 um) fixed it. At l 50 um ss was fine but ff slowed to 21 us.

Latch race at az rising
   The auto-zero switch closed together with the latch, so cmp flipped during auto-zero, and the
   bench's offset search read -0.88% where the offset was -0.10%. Long-channel delay inverters
   on az order the two.

Current after power-down
   The gate follower stayed on while its nodes discharged, so the off current sat at 17 to 37 nA.
   A switch now ties the follower's gate to its source when off. What remained was gate leakage
   of long inverters with their gates at VDD; resizing them gave 0.89 nA off at tt.

Test pin flying at start-up
   Before the sinks turned on, the bench's trim source drove itrim up to 3 V. A small pMOS clamp
   holds it within VDD + 0.4 V.

Timestep too small at slow logic edges
   ngspice stopped with "timestep too small" when a kit buffer's input crossed slowly, or on
   slow comparator transitions. Solver options (klu, itl4, chgtol, vntol, gmin, rshunt, cshunt,
   trap, maxord, xmu) and a latch keeper did not help. The bench drives the buffers with 2 ns
   edges and uses trtol = 1 and abstol = 1e-14. One of ten mismatch samples still stops at
   351 us, and it is kept in the run as a failing sample.
