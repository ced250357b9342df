# Registers

The control logic (pll_logic) has 27 registers of 8 bits on a synchronous port clocked by clk_ref. To write, you hold reg_address and reg_write_data with reg_write high for one clk_ref cycle. To read, you set reg_address, and reg_read_data shows that register from the next rising edge of clk_ref. A read has no side effect, and an absent address reads 0.

## Map

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x00 | CONTROL | read, write | enable, relock and manual bits, monitor read request |
| 0x01 | STATUS | read | sequencer state, lock, converter busy |
| 0x02 | FLAGS | read, write 1 to clear | cal_fail, lock_timeout, trim_sat, loss of lock, refused write |
| 0x03 | BAND | read, write with manual_band | oscillator band code, 0 to 15, code 0 the fastest |
| 0x04 | START | read, write with manual_start | preset tap, 0 to 7 |
| 0x05 | TR0 | read, write with manual_trim | rising-edge trim code of phase 0, 0 to 63 |
| 0x06 | TF0 | read, write with manual_trim | falling-edge trim code of phase 0 |
| 0x07 | TR90 | read, write with manual_trim | rising-edge trim code of phase 90 |
| 0x08 | TF90 | read, write with manual_trim | falling-edge trim code of phase 90 |
| 0x09 | TR180 | read, write with manual_trim | rising-edge trim code of phase 180 |
| 0x0A | TF180 | read, write with manual_trim | falling-edge trim code of phase 180 |
| 0x0B | TR270 | read, write with manual_trim | rising-edge trim code of phase 270 |
| 0x0C | TF270 | read, write with manual_trim | falling-edge trim code of phase 270 |
| 0x0D | COUNT0 | read | fb count at preset tap 0 less the target, signed |
| 0x0E | COUNT7 | read | fb count at preset tap 7 less the target, signed |
| 0x0F | CHORD | read | COUNT7 less COUNT0, signed, the chord gain over the seven tap steps |
| 0x10 to 0x17 | READING_D0 to READING_X30 | read | low 8 bits of the readings D0, D90, D180, D270, X01, X12, X23, X30 |
| 0x18 | READING_HIGH_D | read | bits 9 and 8 of D0 (bits 1:0), D90 (3:2), D180 (5:4), D270 (7:6) |
| 0x19 | READING_HIGH_X | read | bits 9 and 8 of X01 (bits 1:0), X12 (3:2), X23 (5:4), X30 (7:6) |
| 0x1A | BAND_ERROR | read | fb count of the chosen band less the target, signed |
| 0x1B to 0x1F | | absent | a write is refused |

Every register takes its reset value while reset_n is low. The codes reset to band 8, tap 3 and trim code 32, and every other register resets to 0.

## Control

| Bit | Name | Use |
|---|---|---|
| 0 | enable | 1 starts the sequence from BIAS, 0 returns it to RESET with the bias off |
| 1 | auto_relock | after a loss of lock, start again from band search |
| 2 | manual_band | skip band search and use BAND as written |
| 3 | manual_start | skip start selection and use START as written |
| 4 | manual_trim | skip the trim and use the trim codes as written |
| 5 | refresh | write 1 to ask for a new set of monitor readings in READY, reads 1 until they are stored |
| 7:6 | | must be written 0 |

A manual bit takes effect at the next calibration step. With manual_trim clear, the trim sets all eight codes to 32 before it starts, so a code that you wrote earlier is lost.

## Status

| Bits | Name | Use |
|---|---|---|
| 2:0 | state | 0 RESET, 1 BIAS, 2 BAND, 3 START, 4 ACQUIRE, 5 TRIM, 6 READY, 7 FAULT |
| 3 | locked | the lock detector's lock, cleared by a loss of lock |
| 4 | busy | the monitor converter is reading or deciding |
| 7:5 | | 0 |

## Flags

A flag is set by the logic and cleared when you write 1 to its bit. Enable from RESET clears cal_fail, lock_timeout and trim_sat, while lost and refused stay set until you clear them.

| Bit | Name | Set when |
|---|---|---|
| 0 | cal_fail | the band that band search keeps still misses the target by more than 7 counts in 1024 |
| 1 | lock_timeout | the loop does not lock within 4096 reference cycles of preset release |
| 2 | trim_sat | a trim code ends at 0 or 63 with its reading still more than one unit (0.6 ps of edge) beyond the target |
| 3 | lost | 4 consecutive reference cycles with lock_err high after lock |
| 4 | refused | a write was refused |
| 7:5 | | must be written 0 |

## Refused writes

A refused write sets refused and changes nothing else. A write is refused when:

- the address is absent (0x1B to 0x1F) or read-only (STATUS, the counts, the readings, BAND_ERROR),
- a bit that must be 0 is written 1 in CONTROL or FLAGS,
- BAND is written above 15, START above 7 or a trim code above 63,
- a code is written while its manual bit in CONTROL is clear, because calibration owns it then.

## Readings

Each reading is the direct conversion code plus 511 less the swapped conversion code, so one unit is half a ladder step and the comparator's offset cancels. A duty or an XOR average is 0.5 + (reading - 511)/4088 as a fraction of the output period, and one unit is 0.0245% of the period or 0.61 ps at 400 MHz. The edge spacings follow from the measurement equations of the architecture description (Measurement equations). The readings are those of the last full conversion, made after trim or on a refresh request.

## Counts

A count is the number of fb rising edges in 1024 reference cycles, and the target is 1024 because the division ratio is 32. One count is 0.098% of frequency. COUNT0, COUNT7, CHORD and BAND_ERROR hold the difference from 1024, limited to -128 to 127. CHORD is the oscillator's chord gain over the seven tap steps from tap 0 to tap 7. It is too coarse to set the loop gain from.
