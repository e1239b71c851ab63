Control logic
=============

guisca_ctrl (rtl/guisca_ctrl.sv) runs on clk_logic, the reference divided by
two (100 MHz). It picks the delay line's band, releases the loop, declares and
watches lock, and sets the transition-detector enables for the multiplication
factor. CTRL.run resets to 1, so the IP calibrates after reset without any
register write.

Every output comes from a flop with a reset value, except reg_rdata, which
selects between such flops.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - clk_logic
   * - rst_n
     - in
     - 1
     - reset, asserted asynchronously and released through a two-flop synchroniser
   * - reg_addr, reg_wdata, reg_write
     - in
     - 2, 8, 1
     - register write port, sampled on clk
   * - reg_rdata
     - out
     - 8
     - contents of the register at reg_addr (combinational)
   * - early, late, long
     - in
     - 1
     - phase sampler decisions, each through a two-flop synchroniser
   * - band
     - out
     - 4
     - band code of the delay line
   * - en
     - out
     - 8
     - transition-detector enables, en[0] for tap 1 to en[7] for tap 8
   * - hold
     - out
     - 1
     - ties vctrl to vfast and holds the PFD in reset
   * - locked, cal_fail
     - out
     - 1
     - copies of STATUS.locked and STATUS.cal_fail

Registers
---------

Reserved bits read 0. Address 3 reads 0 and ignores writes.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 0
     - CTRL
     - 0
     - run
     - read/write
     - 1
     - 0 stops the sequencer in IDLE, and a change from 0 to 1 starts it from HOLD
   * - 0
     - CTRL
     - 1
     - auto_relock
     - read/write
     - 1
     - restart from HOLD after a loss of lock or a first TRACK timeout
   * - 0
     - CTRL
     - 3:2
     - ratio
     - read/write
     - 0
     - 0 gives ×1, 1 gives ×2 and 2 gives ×4. A write of 3 keeps the ratio and sets bad_write
   * - 0
     - CTRL
     - 4
     - band_force
     - read/write
     - 0
     - use the forced band and skip the search
   * - 1
     - STATUS
     - 0
     - locked
     - read
     - 0
     - lock declared
   * - 1
     - STATUS
     - 1
     - cal_fail
     - read
     - 0
     - calibration failed
   * - 1
     - STATUS
     - 2
     - lost
     - write 1 to clear
     - 0
     - lock was lost since the last clear
   * - 1
     - STATUS
     - 3
     - bad_write
     - write 1 to clear
     - 0
     - a ratio code of 3 was written
   * - 1
     - STATUS
     - 6:4
     - state
     - read
     - 0
     - sequencer state
   * - 2
     - BAND
     - 3:0
     - band
     - read/write
     - 8
     - reads the band in use and writes the forced band

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - hold
     - Action
   * - 0
     - IDLE
     - 1
     - stopped while CTRL.run is 0
   * - 1
     - HOLD
     - 1
     - vctrl at vfast for 20 cycles, band set to 8 or to the forced band
   * - 2
     - SEARCH
     - 1
     - band search
   * - 3
     - TRACK
     - 0
     - loop released, waiting for lock
   * - 4
     - LOCKED
     - 0
     - lock declared and CTRL.ratio applied
   * - 5
     - FAIL
     - 1
     - cal_fail set and the line held at vfast

The search tries bits 3, 2, 1 and 0 in turn on top of the bits already kept,
and keeps a bit when the step does not read late. Each step ignores four
cycles after the band change and then takes one decision a cycle for eight
cycles. A decision is late when the synchronised late or long is high, and the
step reads late when five or more of its eight decisions are late. When all
four steps read late, a fifth step is taken at band 0, and a late result there
enters FAIL. No failure is judged at band 15. With band_force set, HOLD goes
straight to TRACK on the forced band.

In TRACK, lock is declared after 32 consecutive samples with early, late and
long all low. If lock is not declared within 200 cycles of entering TRACK, the
sequencer restarts once from HOLD when auto_relock is set. A second timeout, or
any timeout without auto_relock, enters FAIL. Reaching LOCKED, or any other
restart, allows one timeout restart again.

In LOCKED, 8 consecutive samples out of window or long count as a loss of
lock. locked falls on that clock edge and lost is set. With auto_relock the
sequencer restarts from HOLD. Without it the sequencer returns to TRACK, where
the TRACK timeout applies.

Outside LOCKED the enables hold the ×1 pattern. The ratio is applied on the
clock edge that enters LOCKED, and again on the edge of every CTRL write while
LOCKED.

.. list-table::
   :header-rows: 1

   * - CTRL.ratio
     - Taps enabled
     - en
   * - 0 (×1)
     - 4, 8
     - 1000_1000
   * - 1 (×2)
     - 2, 4, 6, 8
     - 1010_1010
   * - 2 (×4)
     - 1 to 8
     - 1111_1111

Writing 0 to run enters IDLE from any state and keeps cal_fail. A CTRL write
that changes band_force restarts the sequence from HOLD, and so does a BAND
write while band_force is set. These restarts apply only while run is 1, and
they also leave FAIL. Every entry to HOLD clears cal_fail. A set of lost or
bad_write by the logic takes priority over a clear written in the same cycle.

Timing
------

.. list-table::
   :header-rows: 1

   * - Interval
     - clk cycles
   * - reset release to HOLD
     - 3
   * - HOLD
     - 20
   * - search step, ignored then counted
     - 4 + 8
   * - SEARCH, four steps or five
     - 48 or 60
   * - lock, consecutive samples in window
     - 32
   * - loss, consecutive samples out of window or long
     - 8
   * - TRACK timeout from entry
     - 200
   * - input synchroniser latency
     - 2

Checks
------

``make lint`` runs Verilator's lint with -Wall. Its one waiver is SYMRSVDWORD
on the port long, which is a C++ keyword. ``make synth`` runs Yosys (read_slang,
synth, check -assert) and fails on any latch. ``make reset-test`` runs
tb/reset_tb.sv in Icarus, which checks every output and every register for x or
z from before the first clock edge, through reset, HOLD and SEARCH, and across a
second reset.
