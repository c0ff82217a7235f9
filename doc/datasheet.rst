=====================
crest-delay datasheet
=====================

1. Description
==============

crest-delay is a PAM4 receive slice for the linear receiver of a multimode-fibre
optical module. It takes Gray-coded PAM4 at 2 GBd (4 Gb/s) from two pads and
delivers a 32-bit word at 125 MHz. It is built on SKY130 at 1.8 V ±5 % for a
junction temperature of −40 to 105 °C.

The differential input is terminated in 100 Ω of poly and equalised by a fixed
source-degenerated CTLE. A continuous-time 5-tap FIR filter follows, whose taps
sit on a tunable active delay line of four peaked second-order all-pass cells,
375 ps (3/4 UI) apart. Five signed 6-bit tap transconductors sum their currents
into a poly load. Seven StrongARM slicers, three data slicers on each half-rate
clock phase and one error slicer on the even phase, resolve the summing node,
each with its own 8-bit threshold DAC. A demultiplexer of kit flip-flops brings
the decisions to 250 MHz, and the logic assembles the word, trims the slicers,
adapts the tap weights by sign-sign LMS and checks a PRBS.

Every figure in this document says whether it comes from the link model, from
the schematic (with junction areas and estimated wire capacitors) or from an
extracted layout, and names the run that made it. A commit is given where the
run was made on a known one.

2. Pins and ports
=================

2.1 Lane pins
-------------

The lane connects to the outside through the pins in the following table. In
every simulation the test bench supplies the two clock phases, through 50 Ω
with 50 ps edges, and the reference current.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - padp, padn
     - in
     - Differential PAM4 input from the channel, 2 GBd, with 200 fF of pad and ESD per side
   * - cke, cko
     - in
     - Half-rate clock phases, 1 GHz and 180° apart, for the even and odd slicers
   * - iref
     - in
     - Reference current of 20 µA into the bias block
   * - rst
     - in
     - Asynchronous reset of the demultiplexer and the logic, active high
   * - vdd, vss
     - supply
     - 1.8 V ±5 % supply and ground
   * - word, word_valid
     - out
     - 32-bit received word, valid on every second edge of clk250
   * - clk250
     - out
     - 250 MHz word clock from the demultiplexer's divider
   * - reg_*
     - in, out
     - Register port of the logic (``doc/attempts.rst``, section 3)

2.2 Analog blocks
-----------------

Each analog block is one subcircuit in ``spice/``. The following table gives the
port order of every subcircuit and the number of instances in the lane.

.. list-table::
   :header-rows: 1
   :widths: 16 6 78

   * - Subcircuit
     - Count
     - Ports
   * - pad_esd
     - 2
     - pad core vdd vss
   * - term
     - 1
     - inp inn vcm vdd vss
   * - ctle
     - 1
     - inp inn outp outn ibcm ibias vdd vss
   * - delay_line
     - 1
     - inp inn t1p t1n t2p t2n t3p t3n t4p t4n dly4 dly3 dly2 dly1 dly0 ibcm ibias vdd vss
   * - tap_gm
     - 5
     - inp inn outp outn w5 w4 w3 w2 w1 w0 ibias vdd vss, parameter size
   * - summer
     - 1
     - sump sumn vdd vss
   * - slicer
     - 7
     - inp inn clk code7 code6 code5 code4 code3 code2 code1 code0 q qb lift vdd vss
   * - lift
     - 1
     - sump sumn ibias lift vdd vss
   * - clock_buffer
     - 1
     - cke cko cke_slc cko_slc cke_dmx vdd vss
   * - demux
     - 1
     - d0 to d6, clk, rst, out0 to out27, clk250, vdd, vss
   * - bias
     - 1
     - iref gm0 to gm11 ir0 to ir7 vdd vss

The delay line contains four ``delay_cell`` sections sharing the 5-bit delay
code ``dly``. A tap's weight pin w5 is the sign (high for a negative weight) and
w4 to w0 are the magnitude from its most significant bit, so a tap spans −31 to
+31. A slicer's code is an 8-bit two's-complement threshold, most significant
bit first. The seven slicers share one ``lift`` pin, which the lift block
drives so that each threshold DAC's auxiliary pair sits at the summing
node's common mode. The bias block gives two kinds of current, constant gm·R on the gm
outputs and constant I·R on the ir outputs. The following table gives the bias
outputs that each block takes in the lane. Outputs gm8 to gm11 and ir2 to ir7
are spare.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Bias outputs, in port order
   * - ctle
     - ir0 gm0
   * - delay_line
     - ir1 gm1
   * - tap_gm 0 to 4
     - gm2, gm3, gm4, gm5, gm6
   * - lift
     - gm7

The slicers are connected to the demultiplexer inputs d0 to d6 in the order even
low, even middle, even high, even error, odd low, odd middle and odd high.

2.2.1 Tap sizes
~~~~~~~~~~~~~~~

Each tap's full scale follows the cursor that it equalises. The parameter
``size`` scales a tap's tail current, feeds, bleeders and cascodes against
the first lane's equal taps, and its degeneration inversely. Below size 1
the input units keep their minimum width and run at a lower current density,
so the degeneration also takes up the units' own 1/gm and the full scale
stays in proportion to the size, and the line's taps see the same input load.
The sizes are global parameters of ``spice/tap_gm.sp``. The following table
gives each position's size and the tap bench's figures at tt, ss and ff
(``signoff sim signoff/crest_delay.toml tap_gm``, schematic, in the working tree that became commit 4174382),
each with the lane's other four taps on the loaded summing node.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 22 14 16

   * - Taps
     - Size
     - Full-scale gain, tt, ss, ff
     - Compression at ±200 mV, tt, ss, ff (%)
     - Current at tt (mA)
     - Input capacitance at tt (fF)
   * - 1 (main)
     - 4/3
     - 1.476, 1.332, 1.625
     - 0.58, 0.55, 1.31
     - 1.98
     - 49.5
   * - 0 and 2 (inner)
     - 1/2
     - 0.553, 0.485, 0.621
     - 0.80, 0.76, 1.08
     - 0.76
     - 34.5
   * - 3 and 4 (outer)
     - 0.3
     - 0.312, 0.274, 0.350
     - 0.97, 0.89, 1.31
     - 0.46
     - 33.7

The main tap's full-scale gain at tt spans 1.558 at −40 °C to 1.391 at 105 °C.
The five taps draw 4.41 mA at tt against 7.42 mA for five equal taps. The
summing load is 0.88 kΩ a side, and the node's pole with the main tap at code
26 is at least 1.56, 1.55 and 1.47 GHz over −40 to 105 °C at tt, ss and ff
(``summer`` bench, the same tree). The node's level below vdd follows the
taps' direct current, from 0.29 V at ss with −40 °C to 0.56 V at ff with
105 °C and 1.71 V (``summer`` bench, schematic, at the crossed corners on
commit 1853a30), so the slicers' threshold DACs hang from a shared pin that
the lift block holds at the node's common mode (``doc/failures.rst``, notes
89 and 95). The block senses the node through two 107 kΩ resistors,
compares it with a replica of one DAC's auxiliary common mode and drives the
pin from an lvt pfet, and it draws its reference from bias output gm7, 49.0 µA
at tt (``signoff sim`` of the ``bias`` bench, schematic, on the tree of commit
76a53ae with the servo of note 97).
The auxiliary pairs sit within 4.9 mV of the node at tt over −40 to 105 °C,
within 4.5 mV at ss and within 11.5 mV at ff (``summer`` bench, schematic,
on the tree of commit 818e62f), and the project row ``lift_error`` holds
them within 20 mV.

2.3 Logic ports
---------------

The logic is the module ``rx_logic`` in ``rtl/``, on the single clock clk250. Its
ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 56

   * - Port
     - Direction
     - Width
     - Function
   * - clk250
     - in
     - 1
     - Word clock from the demultiplexer
   * - rst
     - in
     - 1
     - Asynchronous reset, active high
   * - demux
     - in
     - 28
     - Slicer decisions of four half-rate cycles from the demultiplexer
   * - weight_0 to weight_4
     - out
     - 6 each
     - Tap weights as sign and magnitude, bit 5 set for a negative weight
   * - code_even_low, code_even_mid, code_even_high, code_even_error
     - out
     - 8 each
     - Two's-complement thresholds of the even slicers, trim included
   * - code_odd_low, code_odd_mid, code_odd_high
     - out
     - 8 each
     - Two's-complement thresholds of the odd slicers, trim included
   * - word
     - out
     - 32
     - Received word of 16 symbols, first symbol in the top bits
   * - word_valid
     - out
     - 1
     - Marks the cycles in which word is new, every second clk250 cycle
   * - state
     - out
     - 3
     - Bring-up state (``doc/attempts.rst``, section 4)
   * - cal_fail, trim_timeout, lms_timeout, check_timeout
     - out
     - 1 each
     - Failure flags of the bring-up stages
   * - prbs_lock, link_up
     - out
     - 1 each
     - Checker locked, and link running after an error-free window
   * - reg_address
     - in
     - 6
     - Register address
   * - reg_write_data
     - in
     - 32
     - Write data
   * - reg_write_enable
     - in
     - 1
     - Writes reg_write_data to reg_address on the rising clock edge
   * - reg_read_data
     - out
     - 32
     - Read data, one cycle after the address

3. Registers
============

3.1 Register map
----------------

The registers of ``rtl/regs.sv`` are listed in the following table. Counts and
limits are in clk250 cycles unless the table says otherwise. A signed field is
read back sign-extended to 32 bits.

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 12 50

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - CONTROL
     - 4:0
     - 0x01
     - Bit 0 starts the bring-up after reset (auto_start). Bit 1 selects PRBS15 in place of PRBS7. Bit 2 freezes the tap weights and levels during adaptation. Bit 3 makes the checker check the generator's own pattern (loopback). Bit 4 restarts the bring-up and clears itself.
   * - 0x01
     - STATUS
     - 15:0
     - 0
     - Read only, see section 3.2
   * - 0x02
     - LEVEL_REFERENCE
     - 13:8, 6:0
     - 45
     - Outer level that the main weight is trained towards, in slicer DAC steps, in bits 6:0. Bits 13:8 are the main weight that the loop holds by moving that level, write only and 0 after reset. At 0 the level stays at bits 6:0.
   * - 0x03
     - STEPS
     - 19:0
     - 0x20210
     - Side-tap weight step in bits 7:0 (256ths of a weight code), main-tap step in bits 15:8, held to an eighth of the side-tap step at most, and level step in bits 19:16 (16ths of a DAC step)
   * - 0x04
     - WINDOW
     - 15:0
     - 64
     - Length of one LMS window, in which the error slicer learns one outer level
   * - 0x05
     - START_MAIN
     - 5:0
     - 16
     - Main weight at the start of adaptation, two's complement
   * - 0x06
     - RESET_CYCLES
     - 15:0
     - 16
     - Length of the reset state
   * - 0x07
     - BIAS_CYCLES
     - 23:0
     - 2500
     - Wait for the bias to settle
   * - 0x08
     - TRIM_LIMIT
     - 23:0
     - 4096
     - Time-out of the offset trim
   * - 0x09
     - ADAPT_MINIMUM
     - 23:0
     - 8192
     - Shortest adaptation before the checker may end it, above 4096 so that the hand-over of section 4 has a whole block. With a main-weight target, adaptation also waits for the main weight to reach it (section 4)
   * - 0x0A
     - ADAPT_LIMIT
     - 23:0
     - 262143
     - Time-out of the adaptation
   * - 0x0B
     - CHECK_LIMIT
     - 23:0
     - 16384
     - Time-out of the PRBS check
   * - 0x0C
     - CHECK_WORDS
     - 15:0
     - 256
     - Error-free words that the checker needs for a clean window
   * - 0x0D
     - SCRATCH
     - 31:0
     - 0
     - Scratch register
   * - 0x0E
     - MAIN_TAP
     - 2:0
     - 1
     - Position of the main tap, tap 1 or tap 2, taken when adaptation starts. A write of any other value is ignored. Each position gives every side tap a cursor of its own, as section 4 describes.
   * - 0x10 to 0x14
     - WEIGHT 0 to 4
     - 5:0
     - 0
     - Read only, present tap weights in two's complement, which the weight pins carry as sign and magnitude
   * - 0x18 to 0x1E
     - CODE 0 to 6
     - 7:0
     - 0
     - Read only, present slicer codes in the demultiplexer's slicer order, signed
   * - 0x20 to 0x26
     - TRIM 0 to 6
     - 7:0
     - 0
     - Read only, offset trims found by the calibration, signed
   * - 0x28
     - LEVEL_HIGH
     - 15:0
     - 0
     - Read only, learnt upper outer level L+, signed, in 256ths of a DAC step
   * - 0x29
     - LEVEL_LOW
     - 15:0
     - 0
     - Read only, learnt lower outer level L−, signed, in 256ths of a DAC step
   * - 0x2A
     - MAIN_RANGE
     - 31:0
     - 0
     - Read only, highest (bits 31:16) and lowest (bits 15:0) main weight over the last LMS window, each signed
   * - 0x2B
     - CHECKED_WORDS
     - 31:0
     - 0
     - Read only, words compared by the checker
   * - 0x2C
     - ERROR_WORDS
     - 31:0
     - 0
     - Read only, words with at least one bit error
   * - 0x2D
     - ERROR_BITS
     - 31:0
     - 0
     - Read only, bit errors counted
   * - 0x2E
     - PATTERN
     - 31:0
     - 0
     - Read only, last word of the PRBS generator
   * - 0x2F
     - CLEAN_RUN
     - 15:0
     - 0
     - Read only, error-free words since the last error

3.2 Status register
-------------------

The bits of STATUS are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Bits
     - Name
     - Meaning
   * - 2:0
     - state
     - Bring-up state (``doc/attempts.rst``, section 4)
   * - 3
     - cal_fail
     - The offset trim left a slicer's code range
   * - 4
     - trim_timeout
     - The offset trim did not end within TRIM_LIMIT
   * - 5
     - lms_timeout
     - The adaptation did not reach a clean window within ADAPT_LIMIT
   * - 6
     - check_timeout
     - The PRBS check did not reach a clean window within CHECK_LIMIT
   * - 7
     - prbs_lock
     - The checker is locked to the received sequence
   * - 8
     - checker_clean
     - The checker is locked and has counted CHECK_WORDS error-free words in a row with all four levels seen
   * - 13:9
     - done
     - One bit for each finished stage, reset, bias, trim, adapt and check, from bit 9
   * - 14
     - polarity
     - Outer level that the error slicer learns in the present window, set for +3
   * - 15
     - trim_busy
     - The offset trim is running

4. Operation
============

After reset the sequencer runs through its states in the order of the
following table. Each state loads its own limit into a time-out counter when
it is entered. A failed stage sets its flag and stops the sequence in the halt
state. A write of bit 4 of CONTROL starts the sequence again from reset.

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - State
     - Name
     - Action
   * - 0
     - RESET
     - Holds the lane for RESET_CYCLES
   * - 1
     - BIAS
     - Waits BIAS_CYCLES for the bias to settle
   * - 2
     - TRIM
     - With every tap weight at 0, finds each slicer's 50 % code by successive approximation
   * - 3
     - ADAPT
     - Adapts the five weights and the outer levels by sign-sign LMS on the even phase, for at least ADAPT_MINIMUM, until a whole block of the hand-over holds the main weight at its target and until the checker reports a clean window, then hands over the weights
   * - 4
     - CHECK
     - Checks the PRBS on the weights handed over until a window of CHECK_WORDS error-free words
   * - 5
     - RUN
     - Link up, weights, levels and slicer codes held
   * - 6
     - HALT
     - Stopped after a failure flag
   * - 7
     - IDLE
     - Waiting after reset with auto_start clear

The data slicers of each phase sit at c and c ± 2L/3, where c = (L+ + L−)/2 and
L = (L+ − L−)/2 are learnt by the error slicer in alternate windows. The centre
c therefore absorbs the DC offset of the CTLE, the delay cells and the taps.
The delay code ``dly`` is set from outside the logic, by the trim of the
tap delay to 375 ps.

The main tap is tap 1 or tap 2, as MAIN_TAP sets it. The main weight is the
loop's gain and follows L towards the level reference. With the target in
bits 13:8 of LEVEL_REFERENCE at 0 the reference is bits 6:0. With a target,
the reference starts at bits 6:0 when adaptation starts and moves one DAC step every four
windows towards the level at which the main weight equals the target, so
the main weight keeps codes to adapt at every corner and temperature while
the outer level follows the chain's gain. The lane trains with a target of 25
from a reference of 45. Each side tap is forced to
zero on a baud-spaced cursor of its own, by the decision of the symbol that
cursor carries into the sample, as the following table gives. With the main
on tap 1, tap 3 sits 1.5 UI after it, between cursors +1 and +2, and tap 2
already holds cursor +1, so tap 3 takes cursor +2 and tap 4 cursor +3.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Main tap
     - Tap 0
     - Tap 1
     - Tap 2
     - Tap 3
     - Tap 4
   * - Tap 1
     - −1
     - main
     - +1
     - +2
     - +3
   * - Tap 2
     - −2
     - −1
     - main
     - +1
     - +2

On quantised weights the loop settles into a dither between codes on each
side tap, and one code on three side taps moved the model's eye at 1e-6 at
tt by 7.7 mV on the pulses of an earlier lane (design review, B3). The loop
therefore does not hand its last value to
run. It sums the weights it applies over blocks of 4096 cycles, and when
adaptation ends the taps take the rounded mean of the last whole block, or
keep their last weights if no block has ended. With a main-weight target,
adaptation does not end before a whole block in which the main weight stayed
within one code of the target in every cycle, or sat beyond it with the
reference at the end of its range. The block then handed over holds the main
weight at its target, whatever ADAPT_MINIMUM is. Without this condition, the
registers' reset values ended adaptation at ss, −40 °C and 1.71 V while the
main weight still climbed towards the target (logic bench, case k). Adaptation
that never settles ends in HALT on ADAPT_LIMIT, with lms_timeout set. The
check and run hold those weights, the levels and the slicer codes. A write of
bit 4 of CONTROL trains again.

5. Link budget
==============

The link budget at the typical corner is given in the following table, from
the photoreceiver to the slicer. The channel's figures come from the channel
model (``model/channel.py``, shown in ``doc/channel_loss.png``) on commit
d150023. The CTLE's and the delay cell's figures come from the CI run of
commit 390f632, whose blocks have not changed since. Every other figure
comes from ``signoff sim signoff/crest_delay.toml`` of the block benches on
their schematics and of the lane bench with the delay line extracted and the
main tap on tap 1, in the working tree that became commit 4174382.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Stage
     - Figure at tt
     - Source
   * - Photoreceiver
     - 400 mVppd into 100 Ω, outer levels ±200 mV, 80 ps 20–80 % edges
     - Bench source of the channel model
   * - Channel
     - 9.02 dB loss at 1 GHz, of which 6.99 dB is the fibre's mode groups and 2.00 dB the module trace, and 16.6 dB at 2 GHz
     - Model, ``model/channel.py``
   * - Channel pulse at the pads
     - Pre-cursor 0.285 and post-cursor 0.116 of the main cursor, at 500 ps spacing
     - Model, ``model/channel.py``
   * - CTLE
     - −3.89 dB at DC, +1.25 dB at 1 GHz (5.14 dB of boost), peak +2.25 dB at 1.78 GHz, PRBS peaks of ±152 mV behind the channel, loaded by the line's larger first cell
     - Schematic, bench ``ctle``
   * - Delay cell
     - −0.14 dB at DC, 366 ps of group delay at DC and 358 ps at 1 GHz at code 15, gain from −5.54 to +1.28 dB up to 1.2 GHz over −40 to 105 °C
     - Schematic, bench ``delay_cell``
   * - Tap transconductors
     - Main tap (size 4/3) full-scale gain 1.476 into the loaded summing node, compression 0.58 % at ±200 mV, 1.98 mA; inner taps 0.553 and outer taps 0.312 (section 2.2.1)
     - Schematic, bench ``tap_gm``
   * - FIR weights
     - −15, 23, −1, 6 and −1 for taps 0 to 4, main tap on tap 1, delay code 11
     - Model, logic trained around the link model
   * - Summing node
     - 0.88 kΩ a side, pole at 1.67 GHz with five taps, seven slicers and wiring, 1.69 GHz at −40 °C and 1.56 GHz at 105 °C, level 1.404 V
     - Schematic, bench ``summer``
   * - Main cursor
     - 32.4 mV a unit at the summing node, at main weight 23
     - Model
   * - Worst sub-eye, transistor lane
     - 52.4 mV high and 0.42 UI wide
     - Extracted line, bench ``lane``
   * - Noise at a decision
     - 1.72 mVrms, the summing node from 10 MHz to 20 GHz and one slicer's input noise, 1.74 mVrms with the summing node's estimate above 20 GHz (section 6)
     - Extracted line, bench ``lane``
   * - Slicer
     - Offset of 10.8 mV standard deviation before trim and at most 0.86 mV after the bench's trim search, which keeps the nearer of two codes, over 20 mismatch samples, input at 0.784·vdd. The logic's successive approximation keeps the code it ends on and can leave up to one DAC step, 1.75 to 1.79 mV
     - Schematic, bench ``slicer``
   * - Model eye at an estimated 1e-6
     - 15.50 mV high and −0.016 UI wide
     - Model

The model's budget at 1e-6 takes Q = 4.75 on both sides of each sub-eye
(``model/pda.py``). Its noise of 2 mVrms at the summing node takes 19 mV of
height, the worst trimmed offset of 10 mV takes 20 mV, and 0.02 UI rms of
jitter takes 0.19 UI of width. The 15.50 mV eye at 1e-6 rests on a
peak-distortion sub-eye of 54.5 mV, so ``model_eye_height`` is met, but the
width at 1e-6 is −0.016 UI. The main weight rests at 23, 24 and 20 of 31 at
tt, ss and ff, so the level reference of 45 codes, not the taps' gain, sets
the main cursor, and the loop keeps 7 to 11 codes to adapt.

Plan section 8 sets the main cursor at 45 mV a unit at tt with the main
weight at most 26 of 31. The taps sized by position give a full-weight main
cursor near 44 mV a unit at tt (32.4 mV at weight 23). On the clocked tap
pulses of the tt lane run, the trained weights scaled as a whole open the
1e-6 width to 0.01 UI near a main cursor of 36 mV, but a level reference that
high takes the noise at a decision at ss past 2 mVrms and the main weight at
ss past 26 (``doc/attempts.rst``, section 1, attempts 14 to 17). The weights
that the logic trains lie 8.06 mV of 1e-6 height below the best within two
codes (row ``training_gap``), and the best of them with the main weight at
most 24 reach 0.006 UI.

5.1 Main tap's position
-----------------------

The main tap can sit on tap 1 or tap 2 (section 4). Both positions were
compared on the clocked tap pulses of the CI run of commit 7478bdc at tt, ss
and ff, read from that run's folders, with the weights that the logic of the
present design trains around the model on them, one training for each
position (scratch study, extracted line). The noise is that of the noise
bench's deck of the same run, with the taps at each position's weights and
the line at each corner's trimmed code (9, 2 and 23), integrated from 10 MHz
to 2 GHz as the bench does and to 20 GHz. The last column takes the
peak-distortion sub-eye less the budget of section 5 with the 20 GHz noise
in place of 2 mVrms. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 8 20 10 10 10 14 10 10

   * - Main
     - Corner
     - Weights, taps 0 to 4
     - Sub-eye (mV)
     - Width (UI)
     - Height at 1e-6 (mV)
     - Noise to 2 and 20 GHz (mVrms)
     - Height with that noise (mV)
     - Best within two codes (mV)
   * - Tap 1
     - tt
     - −8, 31, −3, 1, 0
     - 39.50
     - 0.348
     - 0.50
     - 1.29, 1.48
     - 5.46
     - 3.17
   * - Tap 1
     - ss
     - −9, 31, −1, 2, 1
     - 33.72
     - 0.337
     - −5.28
     - 1.24, 1.41
     - 0.31
     - −5.28
   * - Tap 1
     - ff
     - −9, 31, −3, 5, −3
     - 36.06
     - 0.316
     - −2.94
     - 1.35, 1.54
     - 1.41
     - 3.54
   * - Tap 2
     - tt
     - 2, −13, 31, 0, 2
     - 36.96
     - 0.405
     - −2.04
     - 1.65, 1.81
     - −0.27
     - 0.50
   * - Tap 2
     - ss
     - 2, −14, 31, 0, 4
     - 23.63
     - 0.384
     - −15.37
     - 1.56, 1.71
     - −12.66
     - −9.33
   * - Tap 2
     - ff
     - 2, −10, 31, 1, −1
     - 37.42
     - 0.370
     - −1.58
     - 1.68, 1.87
     - −0.35
     - 3.30

The width is that of the worst peak-distortion sub-eye above zero, and the
width at 1e-6 is −0.175 UI with the main on tap 1 at tt and −0.19 UI in every
other case. With the main on tap 1 only the first delay cell's noise reaches
the slicers through the main weight, so the summing node's noise falls by
about a fifth at every corner. The sub-eye rises by 2.5 mV at tt and by
10.1 mV at ss, and falls by 1.4 mV at ff, where the logic's weights lie
6.5 mV from the best within two codes. The model's eye is narrower, 0.32 to
0.35 UI against 0.37 to 0.41 UI. The plan takes tap 1 only where the
transistor lane at ss keeps 0.30 UI, and the lane bench at ss with the main
on tap 1 kept 0.358 UI and 26.9 mV with no error in 136 symbols in the CI run
of commit 53e5405 (extracted line), against 0.36 UI and 20.1 mV with the main
on tap 2 in the CI run of commit 2a3113a. The main tap therefore sits on tap 1, the reset value of
MAIN_TAP.

With the taps sized by position, tap 2 is an inner tap of size 1/2 and not a
second main tap. The following table gives the eye with the main tap at each
position on the clocked tap pulses of the lane bench's runs at tt and ss in
the working tree that became commit 4174382, with the logic trained around
the model once for each position (scratch study, extracted line). The pulses
were recorded at the sampling phase of the tap-1 training, so the tap-2 rows
are an estimate.

.. list-table::
   :header-rows: 1
   :widths: 8 8 24 14 14 16 16

   * - Main
     - Corner
     - Weights, taps 0 to 4
     - Main cursor (mV)
     - Sub-eye (mV)
     - Height at 1e-6 (mV)
     - Width at 1e-6 (UI)
   * - Tap 1
     - tt
     - −15, 23, −1, 6, −1
     - 32.42
     - 54.50
     - 15.50
     - −0.016
   * - Tap 2
     - tt
     - 1, −3, 31, −2, 3
     - 15.52
     - 24.27
     - −14.73
     - −0.190
   * - Tap 1
     - ss
     - −18, 23, 1, 8, 4
     - 30.50
     - 48.94
     - 9.94
     - −0.052
   * - Tap 2
     - ss
     - 1, −3, 31, −5, 7
     - 12.56
     - 18.52
     - −20.48
     - −0.190

On tap 2 the main weight rests on its rail and the main cursor is half of
tap 1's, because the inner tap's full scale is 3/8 of the main tap's. The
1e-6 eye closes at both corners, so on this channel the second position
loses the link's margin. A tap 2 sized as tap 1 would keep it, at 1.2 mA more
at tt and the capacitance of a second main tap on the summing node.

5.2 The model's large-signal kernel
-----------------------------------

Superposed pulses leave out a delay of the chain that moves with the swing.
A least-squares fit of the transistor lane's samples at the sampling phase
on the symbols sent, with three pre-cursors, eight post-cursors and an
offset, leaves 1.75, 2.91 and 1.25 mVrms with peaks of 6.4, 10.5 and 4.9 mV
at tt, ss and ff, while its main cursor lies within 2.5 mV of the model's
(``signoff sim signoff/crest_delay.toml lane`` at each corner on commit
c4a3196, extracted line). The lane bench prints this fit as
``fit_main_cursor_mv``, ``fit_residual_rms_mv`` and ``fit_residual_peak_mv``
beside the model's ``model_main_cursor_mv``.

The model therefore adds a third-order kernel of the next, present and two
previous symbols to the superposed pulses' samples (``model/kernel.py``).
Its 28 terms are products of three symbols, each centred so that it is
uncorrelated with every symbol alone, and the pulses keep the cursors. The
lane bench fits the kernel to a record of its own, 224 PRBS15 symbols
through the lane's deck without the demux, with the trained weights, slicer
codes, delay code and clock edge, less the superposed pulses' samples of
that record. The lane's PRBS7 record never enters the fit. The model also
holds the lane's last symbol after the record, as the lane's source does
(design failures, note 98). The next table gives the figures of the same
runs.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - Lane's worst sub-eye at the sampling phase
     - 46.89 mV
     - 41.67 mV
     - 49.61 mV
     - Extracted line
   * - Model's sub-eye, pulses alone
     - 55.37 mV
     - 52.61 mV
     - 55.55 mV
     - Model
   * - Model's sub-eye, pulses and kernel
     - 50.65 mV
     - 41.71 mV
     - 52.81 mV
     - Model
   * - Model against lane
     - 8.01 %
     - 0.07 %
     - 6.46 %
     - Model and extracted line
   * - Kernel's share of the samples, rms
     - 1.69 mV
     - 2.96 mV
     - 1.17 mV
     - Model
   * - What the kernel's fit leaves of its own record, rms
     - 0.47 mV
     - 0.63 mV
     - 0.41 mV
     - Model
   * - CPU time of the kernel's record
     - 117 s
     - 126 s
     - 134 s
     - Extracted line

The model's eye at an estimated 1e-6 (section 5) is still the peak
distortion of the pulses alone. The kernel takes 4.7 mV off the model's
sub-eye on the lane's record at tt, so the 1e-6 figures are optimistic by
about that much until the budget takes the kernel's worst case as well.

6. Noise
========

The lane bench runs ``.noise`` on its own lane deck
after training, from the photoreceiver source to the summing node,
v(sump, sumn), over 10 MHz to 20 GHz, the band that the slicers sample. The
deck is the lane's, with the channel, pads, termination, CTLE, extracted
delay line, five taps, summing load, seven slicers and the bias block. The
taps hold the weights that the logic trained at the corner, the slicers its
codes, and the line its trimmed delay code. The slicers are held in reset,
the lighter of their two static loads, which leaves the summing node its
widest noise bandwidth. The default sparse solver is used, because KLU
gives wrong results in ``.noise``.

A decision sees the summing node's noise and its own slicer's noise. The
slicer's input noise is taken from a small-signal picture of its
integration phase, since ngspice has no device noise in a transient. One
slicer, at the trained code of the even middle slicer, has its clock pin
held at vdd and its integration nodes held at vdd by zero-volt sources, and
the difference of their currents is the noise output. The input-referred
noise is integrated up to the integrate-and-dump bandwidth 1/(2·T), where T
is the integration time, measured on a transient of the same slicer from
the clock's mid-rise until the integration nodes have fallen by the latch
nfets' threshold. The row ``summing_noise`` reads the root sum of squares of
the two and of the summing node's noise above 20 GHz, estimated on the
density's slope, so that it judges the whole noise at a decision.

The following table gives the figures of the lane bench at each corner, in
the CI run of commit 808c0bc, with the line extracted and the other blocks
on their schematics. The noise at a decision is the root sum of squares of
that run's figures, which the lane bench now prints as ``summing_noise``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Summing node, 10 MHz to 20 GHz (mVrms)
     - 1.46
     - 1.39
     - 1.43
     -
   * - Slicer's input noise (mVrms)
     - 0.75
     - 0.84
     - 0.75
     -
   * - Slicer's integration time (ps)
     - 25.1
     - 35.5
     - 15.2
     -
   * - Noise at a decision, row ``summing_noise`` (mVrms)
     - 1.67
     - 1.66
     - 1.64
     - at most 2
   * - Density at its peak, 10 MHz (nV/√Hz)
     - 36.3
     - 33.7
     - 33.8
     -
   * - Density at 20 GHz (nV/√Hz)
     - 2.11
     - 2.13
     - 1.98
     -
   * - Fall from the peak to 20 GHz (dB)
     - 24.7
     - 24.0
     - 24.6
     -
   * - Summing node above 20 GHz, estimated (mVrms)
     - 0.31
     - 0.33
     - 0.29
     -

With the taps sized by position, in the CI run of commit 4f73db9 with the
line extracted, the summing node gives 1.53, 1.55 and 1.37 mVrms from 10 MHz to 20 GHz at tt, ss
and ff, the slicer 0.79, 0.88 and 0.81 mVrms, and the estimate above 20 GHz
0.27, 0.28 and 0.25 mVrms, so the row ``summing_noise`` reads 1.74, 1.80 and
1.61 mVrms. Against the run of commit 808c0bc the noise rose by 4 and 8 %
at tt and ss and fell by 2 % at ff, while the main cursor at tt rose from
27.8 mV a unit (CI run of commit b1cbdbb) to 32.4 mV. The four side taps
draw 2.4 mA together against 5.9 mA before, and the level reference, not the
full-scale gain, now sets the main weight.

The density peaks at the band's low end, where flicker noise leads, and past
the summing node's pole, near 1.9 GHz at tt, it falls only 20 dB a decade, so it
ends 24 to 25 dB below its peak at 20 GHz, where no single-pole node falls
40 dB. The bench therefore estimates the noise above 20 GHz on the density's
slope from 10 to 20 GHz and adds it to the noise at a decision. It is 4.0 to
5.4 % of the summing node's noise power and raises the noise at a decision
by 0.025 to 0.032 mVrms. The project row ``noise_rolloff``, which asked for
the 40 dB fall, is retired, superseded by that stricter ``summing_noise``
(design review, C5).

The contributions are summed by block from the per-device integrated noise
that ngspice keeps in the noise2 plot of the same runs. On the extracted line
each device is given to its cell by the nets it touches. The following table
gives them as the rms noise of each block alone, so that their squares add
up to the square of the summing node's total.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Block
     - tt (mVrms)
     - ss (mVrms)
     - ff (mVrms)
     - Share at tt
   * - Delay cell 1
     - 0.90
     - 0.83
     - 0.93
     - 37.6 %
   * - Delay cells 2 to 4 and the loop
     - 0.08
     - 0.10
     - 0.14
     - 0.3 %
   * - Five tap transconductors
     - 1.09
     - 1.07
     - 1.00
     - 55.2 %
   * - CTLE
     - 0.32
     - 0.27
     - 0.35
     - 4.7 %
   * - Summing load
     - 0.18
     - 0.19
     - 0.17
     - 1.6 %
   * - Channel model's resistors
     - 0.11
     - 0.10
     - 0.11
     - 0.6 %
   * - Termination, pads, slicers and bias
     - 0.03
     - 0.03
     - 0.03
     - 0.05 %

With the main tap on tap 1 only cell 1 lies ahead of the main weight, and
the cells at 1.85 times their first current bring its share down to
0.90 mVrms at tt. The line's noise at the summing node is 0.90 mVrms at tt
against the 1.6 mVrms that the plan allows it, and 1.77 mVrms in the first
lane's noise bench (commit d150023, main on tap 2, to 2 GHz). The five taps
are now the largest source. Each gives 0.44 to 0.52 mVrms even at weight 0,
from the current noise of its tails, feeds and bleeders, which reaches the
summing node whatever the weight. The slicer's own noise adds 0.75 to
0.84 mVrms, most of it from its input and auxiliary pairs, which run at half
their first width.

The noise bench ``benches/noise.sp`` stays for quick work and integrates to
20 GHz as well, at the fixed weights −8, 31, −3, 1 and 0 and delay code 9.
No row reads it, so it does not run in CI.

7. Power
========

The supply current of each block is given in the following table for the
three corners. Each figure is printed by the block's own bench on commit
d150023 (``signoff sim signoff/crest_delay.toml BENCH --corner X``), on the
schematic. The current of each tap includes the current that its feeds and
tail draw through the summing load, so the summing load has no entry of its
own. The slicer's current is that of its first mismatch sample, of 20 at tt and
of 2 at ss and ff (``--samples 2``), and its samples differ by less than 1 µA. The budget column gives the current
allotted to each block at tt.

.. list-table::
   :header-rows: 1
   :widths: 24 8 12 12 12 32

   * - Block
     - Count
     - tt (mA)
     - ss (mA)
     - ff (mA)
     - Bench figure and budget at tt
   * - CTLE
     - 1
     - 0.94
     - 0.75
     - 1.20
     - ``ctle.supply_current_ma``, 2.5 mA with the termination
   * - Delay line
     - 1
     - 11.30
     - 9.27
     - 13.83
     - ``delay_cell.line_current_ma``, 14 mA
   * - Tap transconductors
     - 5
     - 7.08
     - 6.91
     - 6.88
     - ``tap_gm.supply_current_ma`` of one tap (1.42 mA at tt) times five, 7.5 mA
   * - Slicers and DACs
     - 7
     - 2.43
     - 2.39
     - 2.51
     - ``slicer.slicer_current_ua`` of one slicer (0.35 mA at tt) times seven, 2.5 mA
   * - Clock buffer
     - 1
     - 1.68
     - 1.64
     - 1.73
     - ``clock_buffer.current_ua``, 2.5 mA
   * - Demultiplexer and divider
     - 1
     - 0.91
     - 0.85
     - 0.97
     - ``demux.current_ma``, 1 mA
   * - Bias
     - 1
     - 1.26
     - 1.17
     - 1.36
     - ``bias.supply_current_ma``
   * - Sum of the blocks
     -
     - 25.61
     - 22.96
     - 28.47
     - 30 mA

The delay line's current was rerun in the release sign-off run of commit
bc45bc8 on the schematic of one cell (``delay_cell.line_current_ma``), and
gave 11.03 mA at tt, 8.86 mA at ss and 13.80 mA at ff for the four cells. The
tap change of commit 7867e89 raised the five taps to 7.42 mA at tt
(``doc/failures.rst``, note 68). The table keeps the figures of commit d150023
for both, because the other blocks were not rerun with them. The cells now
run at 1.85 times their first current, and in the CI run of commit 390f632
the same bench gives 18.84, 15.14 and 23.55 mA for the four cells at tt, ss
and ff, 4.71 mA a cell at tt against the plan's 5 mA. The slicers at half
width draw 0.28 mA each at tt in the same run.

The taps sized by position (section 2.2.1) draw 1.98 mA for the main tap,
0.76 mA for each inner tap and 0.46 mA for each outer tap at tt, 4.41 mA for
the five against 7.42 mA (``tap_gm`` bench, schematic, in the working tree
that became commit 4174382).

The bias block's constant-gm servo with four replicas a side
(``doc/failures.rst``, note 97) draws 1.52, 1.42 and 1.62 mA at tt, ss and ff
against 1.26, 1.17 and 1.36 mA (``bias`` bench, schematic, on the tree of
commit 76a53ae with the change).

The sum of the block benches at tt is 46.1 mW at 1.8 V, or 11.5 pJ/bit at
4 Gb/s. At ss it is 39.3 mW at 1.71 V (9.8 pJ/bit), and at ff 53.8 mW at
1.89 V (13.5 pJ/bit). The block benches measure each block on its own, with
static or bench-driven inputs, so their sum is an estimate of the lane's
current.

The lane bench measures the whole lane's supply current over its PRBS run,
with the clock buffer, slicers and demultiplexer included. Its energy per bit
and supply current at each corner are given in the following table, from
the CI run of commit 390f632 with equal taps and from ``signoff sim`` of the
lane bench with the taps sized by position in the working tree that became
commit 4174382, with the delay line extracted and the other blocks on their
schematics. The plan's power budget is 38.5 mA at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Supply energy per bit, equal taps (pJ)
     - 14.63
     - 12.01
     - 17.78
     - 20 at tt (stretch)
   * - Supply current, equal taps (mA)
     - 32.52
     - 28.09
     - 37.63
     - 38.5 at tt (budget)
   * - Supply energy per bit, taps by position (pJ)
     - 13.29
     - 10.80
     - 16.43
     - 20 at tt (stretch)
   * - Supply current, taps by position (mA)
     - 29.53
     - 25.26
     - 34.78
     - 38.5 at tt (budget)
   * - Supply energy per bit at 2.4 GBd (pJ)
     - 12.49
     -
     -
     -

8. Area
=======

The delay line and the summing node are drawn (section 8.2 gives the node).
The line's extracted area is 58492 µm², with 4006 fF of
extracted wiring capacitance and 149 devices, from the CI run of commit
390f632 (``signoff run signoff/delay_line.toml``), which meets the
specification's under 150 devices. The benches simulate Magic's extraction
of the line with its parallel fingers merged into one device each by m, so
that the 958 transistors that Magic extracts, one for each finger, become 101,
and the resistors, MIM capacitors and wiring capacitance stay as extracted
(``make layout`` and ``signoff run signoff/delay_line.toml --only lvs,pex`` on
commit 462c9c0). On the line bench at tt (``signoff sim
signoff/delay_line.toml line --corner tt``), every figure of the merged line
on that commit lay within 0.002 ps and 0.1 µV of Magic's netlist's on commit
5fc637f, in 16 s of CPU against 147 s. The line of the release run of commit
8b780c2 took 37227 µm² with 2591 fF and 158 devices, and its cells now run
at 1.85 times their widths and capacitors. An earlier drawing of the line,
on commit ccf73b8, took 24025 µm² with 1948 fF of wiring. Every other block is estimated from the device sizes in its
subcircuit. The device area counts each transistor's gates and diffusions with
0.25 µm at each end, each poly resistor's body and heads with 0.25 µm at each
side, each MIM capacitor's plate with 0.5 µm around it, and each ESD diode's
junction. Passive devices are assumed to take twice their device area once
drawn. Transistors are then taken at 7.4 times their device area, the factor
that made the same estimate of the delay line equal its earlier drawn area of
commit ccf73b8. The kit
standard cells of the demultiplexer are taken at their footprint placed at
70 % density. The following table gives the device areas and the estimates.
The bond pads are not included.

.. list-table::
   :header-rows: 1
   :widths: 24 8 17 17 17 17

   * - Block
     - Count
     - Transistors (µm²)
     - Passives (µm²)
     - Area (µm²)
     - Source
   * - Pad ESD
     - 2
     - 0
     - 387
     - 770
     - Estimate
   * - Termination
     - 1
     - 0
     - 1686
     - 3370
     - Estimate
   * - CTLE
     - 1
     - 389
     - 355
     - 3580
     - Estimate
   * - Delay line
     - 1
     - 2748
     - 1885
     - 58492
     - Extracted
   * - Summing node, five taps and their load
     - 1
     - 4325
     - 385
     - 45467
     - Extracted
   * - Slicers and DACs
     - 7
     - 1990
     - 43874
     - 102420
     - Estimate
   * - Clock buffer
     - 1
     - 446
     - 0
     - 3290
     - Estimate
   * - Demultiplexer
     - 1
     - 1284 in kit cells
     - 0
     - 1830
     - Estimate
   * - Bias
     - 1
     - 1308
     - 1859
     - 13360
     - Estimate
   * - Analog slice
     - 
     - 
     - 
     - 232584
     - Estimate

The device areas of the delay line in the table are those of the drawing of
commit b657488 and were not recomputed for the present line, whose cells are
1.85 times as large, and the slicers' device areas were not recomputed for
their input pairs at half width. The summing node's row gives the drawn
node's area against its devices' estimated area, which the table gave as
32650 µm² before the node was drawn. The slice is therefore near 0.23 mm² without
its pads and without the logic, which has no placed area yet. The slicers' R-2R DACs, with their 107 kΩ unit
resistors, take more than half of it.

8.1 Delay-line devices
----------------------

The specification asks for a delay line of under 150 devices, the dummy load
and the level loop included. The following table gives the line's devices
by group, as the LVS count gives them after parallel fingers are merged, and
the reason for each group. They sum to 149. A device added to a cell costs
four, so any change to the cell is taken from this table first.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Group
     - Each cell
     - Line
     - Reason
   * - Capacitor bank
     - 10
     - 40
     - Five switched MIM bits, each a capacitor and one switch, keep every step linear and monotonic at every corner. A bank with varactor bits stepped backwards at ss and 105 °C (``doc/attempts.rst``, section 3).
   * - Filter input gm1
     - 5
     - 20
     - One pair on split tails with a resistor between the sources, so that the full PAM4 swing stays in its linear range.
   * - Filtered loads
     - 2
     - 8
     - Two resistors from the shared header node set the section's R·C and gm1·R.
   * - First gyrator half
     - 7
     - 28
     - One pair, one tail, two pfet loads and two level-sense resistors, which hold the integrator near 1.0 V without a bias line.
   * - Second gyrator half
     - 3
     - 12
     - One low-threshold pair and one tail.
   * - Output subtraction
     - 8
     - 32
     - The input and filtered pairs on tails of their own, so that their common modes cannot shift the weights, and two load resistors.
   * - Level loop and header
     - 
     - 8
     - Tap-4 pair, filtered pair, tail, mirror diode and output, and one header that lowers the filtered loads of all four cells. The tap-4 pair, three times the filtered pair, also stands for the next section's input load on cell 4, so the line has no separate dummy load.
   * - Bias input
     - 
     - 1
     - The diode that every tail of the line mirrors.
   * - Total
     - 35
     - 149
     - 

The line of the release run had 158 devices. Its filtered-level bleeders, two
in each cell, are replaced by the one header, which carries common-mode
current alone and so adds no differential noise, and its two-device dummy
load by the larger tap-4 pair of the loop.

8.2 Drawn summing node
----------------------

The summing node is the second drawn block, the subcircuit ``summing_node``
of ``spice/summing_node.sp``: the five taps of ``spice/tap_gm.sp`` at their
sizes by position and the load of ``spice/summer.sp``, drawn by
``layout/summing_node.py``. The taps stand one above the other in line order,
tap 0 at the bottom and the load's four legs above tap 4. Each tap is a lower
row, a channel and a mirrored upper row, with its cascodes and bleeders at
the left beside the node's two met4 buses. The line's taps enter at the left
edge, and the weight bits, the bias pins and the supplies leave at the right.
The plot of the drawing is ``doc/summing_node.png``.

The figures of this section come from ``signoff run
signoff/summing_node.toml`` on commit ef43d7d of a side branch, whose node is
that of this tree, unless another run is named.
Magic's full rules and the kit's KLayout deck find no error, netgen matches
the layout to the subcircuit, and the planted short across the main tap's
degeneration resistor fails LVS. The node takes 198.1 by 229.5 µm, 45467 µm²,
with 4751 fF of extracted wiring capacitance. Of it, 47.3 fF lie on sump and
50.8 fF on sumn, 11.0 fF of them between the two. Magic extracts 2012
transistors, one for each finger, which ``layout/merge_fingers.py`` merges
into 305 devices by m.

The bench ``summing`` drives the extracted node from sources of 310 Ω and
115 fF a side, the output of the extracted delay line's first cell, and loads
it with the seven slicers, their lift and 10 fF a side of estimated slicer
wiring. The main tap is at weight 26 and the side taps at 0. The pole is the
frequency where the gain from the main tap's input pins to the node has
fallen by 3 dB. The following table gives it at each corner and temperature,
extracted from that run and from the schematic (``signoff sim
signoff/summing_node.toml summing --schematic`` at each corner on commit
ef43d7d). The limit is 1.3 GHz.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 20

   * - Corner
     - Temperature
     - Schematic (GHz)
     - Extracted (GHz)
   * - tt
     - −40 °C
     - 1.590
     - 0.802
   * - tt
     - 25 °C
     - 1.699
     - 0.880
   * - tt
     - 105 °C
     - 1.659
     - 0.868
   * - ss
     - −40 °C
     - 1.192
     - 0.553
   * - ss
     - 25 °C
     - 1.551
     - 0.745
   * - ss
     - 105 °C
     - 1.705
     - 0.827
   * - ff
     - −40 °C
     - 1.840
     - 0.961
   * - ff
     - 25 °C
     - 1.826
     - 0.959
   * - ff
     - 105 °C
     - 1.541
     - 0.784

The drawn node misses the limit at every point, and the schematic misses it
at ss with −40 °C. The sign select passes the input to the input pair's
gates through pfets, whose pole with the gates' capacitance lies at 1.68 GHz
there (ngspice on that bench's schematic deck at ss and −40 °C). The
``summer`` bench of the lane's configuration does not see this pole, since it
drives the node with a current. The drawing's wiring halves the pole. The
shares of the wiring are given in ``doc/failures.rst``, note 96.

In the lane at tt, with the delay line and the summing node both extracted,
the transistor lane made no error in 142 symbols, and its worst sub-eye at the
summing node was 46.54 mV high and 0.369 UI wide (``signoff sim
signoff/crest_delay.toml lane --corner tt`` on the working tree that became
commit ef43d7d of a side branch). The logic trained the weights −21, 29, −17, 11 and −3, with
the main weight at most 29 over the last window against the row's 26, and a
main cursor of 30.66 mV a unit. The noise at a decision was 1.57 mVrms, the
supply current 29.44 mA and the energy 13.25 pJ/bit. The schematic node with
its estimated 30 fF a side had given 52.4 mV, 0.42 UI and a main weight of 23
in the CI run of commit 4f73db9. The following table gives the
CPU time of each stage of that lane run.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Stage
     - CPU (s)
   * - Delay trim
     - 29.2
   * - Stopped pulses
     - 86.9
   * - First training
     - 14.7
   * - Aperture
     - 18.4
   * - Clocked pulses
     - 166.9
   * - Training
     - 15.6
   * - Noise
     - 14.3
   * - Transient, 320 bits
     - 468.8

The transient took 1.46 CPU seconds a bit, on a machine that other
simulations shared. Because the main weight rose past the project row's 26,
the lane's configuration keeps the schematic taps and load with their
estimated wiring, and the drawn node enters the lane once its pole is met
(``doc/failures.rst``, note 96).

9. Results
==========

The lane's results at tt, ss and ff are given in the following table. Every
figure comes from the CI run of commit 56c44b6 (``.ci/run`` in a clean clone
with an empty HOME, which runs ``signoff run`` on each configuration). The
delay line is simulated from its extracted layout, with capacitances only
and its parallel fingers merged by m, and every other block from its
schematic with junction areas and estimated wire capacitors. The transistor
lane sends 160 Gray-coded PRBS7 symbols at 2 GBd through the channel and
compares every one after 24 symbols of settling at the latency found, so it
proves no error rate. Where a row has one figure, it is the worst over the
corners that its bench runs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 18 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - PRBS7 symbol errors, transistor lane
     - 0 of 140
     - 0 of 142
     - 0 of 140
     - 0 of at least 127
     - Extracted line
   * - Worst sub-eye height at the summing node
     - 56.5 mV
     - 44.5 mV
     - 62.2 mV
     - at least 36 mV (ss)
     - Extracted line
   * - Worst sub-eye width at the summing node
     - 0.41 UI
     - 0.37 UI
     - 0.47 UI
     - at least 0.30 UI (ss)
     - Extracted line
   * - Worst sub-eye at the sampling phase
     - 56.2 mV
     - 43.5 mV
     - 61.2 mV
     -
     - Extracted line
   * - Level-mismatch ratio
     - 0.991
     - 0.975
     - 0.990
     - at least 0.90
     - Extracted line
   * - One-unit against three-unit pulse at tap 4
     - 0.911
     - 0.907
     - 0.908
     - at least 0.97
     - Extracted line
   * - Delay code set by the trim
     - 11
     - 4
     - 27
     -
     - Extracted line
   * - Trained weights, taps 0 to 4
     - −15, 25, −3, 6, −1
     - −19, 25, 0, 10, 4
     - −13, 25, −5, 6, −4
     -
     - Extracted line
   * - Highest main weight over the training's last window
     - 25
     - 25
     - 25
     - at most 26 of 31
     - Extracted line
   * - Main cursor a unit at the summing node, at the trained main weight
     - 35.39 mV
     - 32.08 mV
     - 37.58 mV
     -
     - Model
   * - Slicer offset after the bench's trim search, nearer of two codes, worst of 20 mismatch samples (the logic's trim can leave up to one DAC step, 1.79 mV)
     - 0.83 mV
     -
     -
     - at most 10 mV
     - Schematic
   * - Noise at a decision, summing node 10 MHz to 20 GHz, its estimate above 20 GHz and one slicer
     - 1.80 mV
     - 1.85 mV
     - 1.78 mV
     - at most 2 mV
     - Extracted line
   * - Summing-node pole, lowest of −40, 25 and 105 °C
     - 1.55 GHz
     - 1.53 GHz
     - 1.46 GHz
     - at least 1.3 GHz
     - Schematic
   * - Slicer DACs' lift less the node's level, worst of −40, 25 and 105 °C
     - 4.9 mV
     - 3.4 mV
     - 11.6 mV
     - within 20 mV
     - Schematic
   * - Tap compression at ±200 mV, worst of the three sizes
     - 0.97 %
     - 0.91 %
     - 1.30 %
     - within ±2 %
     - Schematic
   * - Main tap's full-scale gain into the loaded summing node
     - 1.468
     - 1.324
     - 1.617
     -
     - Schematic
   * - CTLE output peak on PRBS7 behind the channel
     - 152.4 mV
     - 186.8 mV
     - 132.1 mV
     - at most 200 mV
     - Schematic
   * - Supply current of the slice
     - 29.7 mA
     - 25.4 mA
     - 34.9 mA
     - 38.5 mA (budget, tt)
     - Extracted line
   * - Supply energy per bit
     - 13.36 pJ
     - 10.86 pJ
     - 16.51 pJ
     - at most 20 pJ (stretch, tt)
     - Extracted line
   * - PRBS7 symbol errors at 2.4 GBd
     - 0 of 142
     -
     -
     - 0 (stretch, tt)
     - Extracted line
   * - Worst sub-eye at 2.4 GBd
     - 20.0 mV
     -
     -
     -
     - Extracted line
   * - CPU time of the lane's transient, 320 bits
     - 413 s
     - 413 s
     - 587 s
     - 640 s (budget)
     - Extracted line
   * - Shortest and longest tap delay, −40 and 105 °C
     - 365.0 to 383.9 ps
     - 362.7 to 390.5 ps
     - 371.4 to 378.7 ps
     - 355 to 395 ps
     - Extracted line
   * - Largest tap-to-tap spread, 10 mismatch samples
     - 11.7 ps
     -
     -
     - at most 25 ps
     - Extracted line
   * - Model eye height at an estimated 1e-6
     - 22.67 mV
     - 13.48 mV
     - 22.97 mV
     - at least 1 mV (tt)
     - Model
   * - Model eye width at an estimated 1e-6
     - −0.044 UI
     - −0.025 UI
     - 0.012 UI
     - at least 0.01 UI (tt)
     - Model
   * - Model, pulses and kernel, against lane, worst sub-eye height
     - 5.8 %
     - 0.1 %
     - 2.6 %
     - at most 20 %
     - Model and extracted line
   * - Linear fit of the lane's samples, what it leaves, rms and peak
     - 2.12 and 7.6 mV
     - 3.05 and 10.9 mV
     - 1.61 and 6.3 mV
     -
     - Extracted line
   * - Best weights within two codes less the trained ones, height at 1e-6
     - 6.42 mV
     - 10.58 mV
     - 8.31 mV
     - at most 2 mV
     - Model
   * - Logic bench, failed checks in 11 cases
     - 0
     -
     -
     - 0
     - Icarus
   * - Output bits unknown after reset
     - 0
     -
     -
     - 0
     - Icarus

The routed logic of the same run has 0.076 and 0.035 ns of setup and hold
slack at the slow corner, 2.004 and 0.029 ns at the fast corner, and no
detailed-route or antenna violation. The channel loses 9.02 dB at 1 GHz on
the channel model, which was not rerun.

The model's eye at 1e-6 is an estimate that assumes 2 mVrms of noise at the
summing node, 0.02 UI rms of jitter and a trimmed slicer offset of 10 mV. The
lane carries PRBS7 without error at tt, ss and ff on the extracted line, and
the stretch bench at 2.4 GBd made no error in 142 symbols. The logic holds the
main weight at 25 at every corner (section 4), so the worst sub-eye at ss is
44.5 mV and the model's eye at 1e-6 at tt is 22.67 mV high. The model with
the chain's kernel stands within 5.8 % of the lane at every corner (section
5.2). Several rows of the specification are still unmet. The model's eye at
1e-6 at tt is −0.044 UI wide, on a ridge of the weights that the loop does
not hold (``doc/attempts.rst``, section 1). The logic's trained weights lie
6.42 to 10.58 mV below the best within two codes (``doc/attempts.rst``,
section 5). The delay cell misses its gain, level, compression and headroom
rows, and the tap-4 pulse linearity misses 0.97 (``doc/attempts.rst``,
section 4). The run ended SIGNOFF OPEN for the slice, with every unmet row in
``signoff/pending`` with its reason and every planted fault caught, SIGNOFF
PASS for the drawn line and SIGNOFF OPEN for the drawn summing node.
