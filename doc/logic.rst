Agarin logic
============

The logic takes the demux bus at 2 GHz, deserialises it to 16 data and 16 edge bits a word on the 1 GHz word clock, and closes the clock and data recovery loop through the two interpolator codes. It is SystemVerilog in ``rtl/``, one module a file, with ``agarin_logic`` as its top.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ck2
     - in
     - 1
     - 2 GHz clock from the divider; q is captured on its rise
   * - rstb
     - in
     - 1
     - reset, active low, asynchronous assertion and synchronous release
   * - q
     - in
     - 16
     - demux bus in the datasheet's bus order, launched on ck2 fall
   * - wck
     - out
     - 1
     - 1 GHz word clock, ck2 divided by 2; every other port below is on it
   * - edge_code, data_code
     - out
     - 6 each
     - interpolator codes (data code = edge code + data offset, modulo 64)
   * - pie_w, pie_si, pie_sq
     - out
     - 16, 1, 1
     - edge interpolator thermometer weights and quadrant signs
   * - pid_w, pid_si, pid_sq
     - out
     - 16, 1, 1
     - data interpolator thermometer weights and quadrant signs
   * - addr, wdata, we
     - in
     - 6, 16, 1
     - register write port, sampled on wck rise
   * - rdata
     - out
     - 16
     - register read data of addr, combinational from the registers
   * - locked, cal_fail
     - out
     - 1 each
     - loop locked; centring found no passing offset

Register map
------------

Fields not listed read as 0. Gains are powers of two: Kp = 2^-kp codes a word for each unit of the sign of the net vote, Ki = 2^-ki codes a word a word.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields (reset value)
   * - 0x00
     - CONTROL
     - rw
     - [0] run (1), [1] PRBS15 (0 selects PRBS7), [2] manual offset (0), [3] scan start, self-clearing (0)
   * - 0x01
     - GAINS
     - rw
     - [2:0] tracking kp, 0 to 4 (2), [6:4] scan kp, 0 to 4 (4), [12:8] ki, 8 to 16 (12)
   * - 0x02
     - MANUAL_OFFSET
     - rw
     - [5:0] data offset used when CONTROL[2] is set (16)
   * - 0x03
     - OFFSET_CLAMP
     - rw
     - [5:0] lowest data offset (0), [13:8] highest data offset (32)
   * - 0x04
     - CODES
     - ro
     - [5:0] edge code, [13:8] data offset
   * - 0x05
     - STATUS
     - ro
     - [2:0] state, [3] locked, [4] checker synchronised, [5] cal_fail, [11:8] cause
   * - 0x06, 0x07
     - ERRORS_LO, ERRORS_HI
     - ro
     - checker errors since the last synchronisation, saturating 32 bits
   * - 0x08
     - SCAN_SETUP
     - rw
     - [4:0] dwell exponent k, 2^k words a code (16)
   * - 0x09
     - SCAN_INDEX
     - rw
     - [5:0] data offset whose scan count is read (0)
   * - 0x0a, 0x0b
     - SCAN_COUNT_LO, SCAN_COUNT_HI
     - ro
     - saturating 32-bit checker error count of that offset in the last scan
   * - 0x0c
     - SCAN_RANGE
     - ro
     - [5:0] lowest and [13:8] highest offset of the last walk
   * - 0x0d
     - INTEGRATOR
     - ro
     - loop integrator, signed, 2^-14 codes a word a unit
