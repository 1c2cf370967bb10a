mbascal datasheet
=================

mbascal is a 10-bit, 2 MS/s differential SAR ADC hard macro in IHP SG13G2
for the telemetry path of a power-management chip. It samples the input on
the bottom plates of two bridge capacitor DACs and resolves eleven raw
decisions with Vcm-based switching. The attenuation capacitor of each bridge
is drawn about 20% above its ideal 32/31 units, so the LSB array never weighs
less than ideal, and the macro measures the LSB array's gain factor alpha and
the comparator's offset itself at start-up. Alpha multiplies the LSB array's
bits before the word is rounded to 10 bits, and the offset is cancelled by
presetting the LSB array while the input is tracked.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - References VREFP, VCM, VREFN
     - 0.8 V, 0.4 V, 0 V from the system; their current is not supply current
   * - Input
     - INP and INN each 0 to 0.8 V about a 0.4 V common mode, so full scale
       is ±0.8 V differential and 1 LSB is 1.5625 mV
   * - Clock CLK
     - 32 MHz, 16 cycles a conversion (2 MS/s)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREFP, VCM, VREFN
     - reference
     - 0.8 V, 0.4 V and 0 V
   * - INP, INN
     - analog in
     - differential input, sampled at cycle 4.5 of each frame
   * - CLK
     - in
     - 32 MHz
   * - RST_N
     - in
     - asynchronous assert, release synchronised to CLK
   * - CAL_EN
     - in
     - taken when reset releases: high calibrates, low takes ALPHA_IN and
       OFFSET_IN
   * - ALPHA_IN[10:0]
     - in
     - alpha with 10 fraction bits (1.0 is 1024), used with CAL_EN low
   * - OFFSET_IN[5:0]
     - in
     - signed preset code P (two's complement), used with CAL_EN low
   * - DOUT[9:0]
     - out
     - offset binary word, one a frame
   * - DOUT_VALID
     - out
     - high for one cycle when DOUT changes
   * - CAL_DONE
     - out
     - high once a calibration has finished and its alpha is in use
   * - ALPHA_OUT[10:0]
     - out
     - alpha in use
   * - OFFSET_OUT[5:0]
     - out
     - preset code in use
