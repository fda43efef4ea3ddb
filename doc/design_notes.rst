Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
runs at the corner named.

Junction areas in square microns
--------------------------------
The first StrongARM never evaluated: its integrating nodes stayed at the supply while the clock was
high. The areas had been written as ``as=0.7u``, which ngspice reads as 0.7e-6 m2, so every drain carried
a junction capacitance of nanofarads. Areas are now given in pico (``as=0.7p`` is 0.7 um2) in every cell.

Floating trim units unbalance the latch
---------------------------------------
With the trim at 1000 and no mismatch, the slice threshold sat 6.2 mV above its tap (tt). The seven
units whose switches are off still couple to the integrating node through the switch junctions, and
only node a had them. Dummy units with switches held off now mirror them on node b, and node a carries
a dummy of the half-step branch. The systematic offset fell to 1 to 3 mV.

Tap side without the input switch
---------------------------------
The preamp's inp saw the series gate and the bus while inn was wired straight to the tap, so the two
inputs settled differently after each clock kickback (2.6 mV at tt). An always-on replica of the input
switch now sits between the tap and inn.

Calibration mode differs from normal operation
----------------------------------------------
The search froze code 7 where code 8 was right, leaving 2.1 mV at the 0.6625 V tap (tt, no mismatch).
In calibration the preamp input reached the tap through a 1 um shunt gate of much higher resistance than
the series gate, so the kickback settled more slowly and moved the threshold by about 2 mV between the
two modes. The shunt is now sized as the series gate (4 um PMOS, 2 um NMOS).

Trim step below its window
--------------------------
With one minimum MIM (1.14 um square) as the unit, the step was 2.0 mV at tt between codes 7 and 8,
under the 2.2 mV floor. The unit is now 1.3 um square (about 2.5 fF), giving about 3 mV at tt.

Slow StrongARM
--------------
Near its threshold the first latch took 610 to 680 ps from clock to output at tt, because 32 units of
trim capacitance hang on each integrating node. The clocked tail was doubled to 8 um and the current
limit raised to about 380 uA, which brought it to 410 to 450 ps at tt. At ss_cold it is still about
0.85 to 0.95 ns with an input a fraction of a millivolt from the threshold, against the plan's 450 ps at
1 mV.

Narrow-width effect in the tail mirror
--------------------------------------
At L = 1 um a 10 um NMOS carries 13.2 times the current of the 1 um bias unit at the same gate voltage,
so a preamp tail written as ten units drew 132 uA. The tail is now 8 um (about 100 uA at tt).

Bias settling under its real load
---------------------------------
The first bias reference settled 877 ns after the supply ramp at ss_hot, because vbias carries several
picofarads of tail gates and a beta multiplier approaches its operating point slowly. The output branch
was doubled. A 4 um mirror PMOS needed 0.77 V of VSG at ss_hot and left the K = 4 devices 0.17 V, so it
was widened to 8 um. With the final StrongARM current sources on vbias the worst case is 675 ns at ss_hot.

The shared ngspice library reads no .spiceinit
----------------------------------------------
slice_trim runs its search through libngspice, which loaded none of the OSDI device models and stopped
at the first PSP transistor. The lines of the .spiceinit that the run was given are now replayed as
commands before the deck is read.

Subcircuits of more than 100 ports
----------------------------------
The first converter top carried all 124 trim bits as ports (167 in all), and its ramp gave one code for
every input with the supply drawing 3 nA. ngspice 45 expands a subcircuit of more than 100 ports wrongly:
a two-port resistor inside a 101-port subcircuit drew no current from its supply, and the expanded
netlist showed the supply node renamed. The top now takes one shared trim code (trim0 to trim3), which is
all that the first release needs with the trims held at 1000. Per-slice trims arrive with the calibration
controller, which will have to drive them inside the top or through banks of at most 100 ports.

Comparator hysteresis
---------------------
The trim-step review found that a slice repeats its previous decision for inputs within a few
millivolts of its threshold: the threshold moves by 2.4 to 6.7 mV with the previous decision (tt,
ss_cold and ff_cold, no mismatch). The NAND latch behind the StrongARM loads its two outputs unequally
depending on the state it holds. The thresholds in the review are therefore taken from both sides.
The slice_trim bench still bisects with three decisions at each level, so its offsets carry up to half
of this hysteresis. Enlarging the latch made it worse (1.6 to 2.5 mV at ss_cold before, 2.6 to 3.8 mV after). Two minimum
inverters on each StrongARM output, which start every evaluation in the same state, took the
hysteresis from 4.35 mV to zero at tt and code 8 in a copy of the slice. The cells do not carry that
change yet, because the converter benches have not been run with it, so the item stays open.
