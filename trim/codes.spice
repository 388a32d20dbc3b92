* production trim code of every process, written by hand from recorded runs until the
* production trim target writes this file.
* rule: at 1.8 V and 27 C, the smallest code at which the whole macro (pattern bench,
* extracted sub-block) reads with zero errors and at least 100 mV of split, plus one step.
* record, make codes CODE=0 (build/codes/code0), split_min_mv / errors at code 0:
*   tt 120.25 / 0, ss 116.42 / 0, ff 118.57 / 0, sf 130.57 / 0, fs 112.69 / 0
* code 0 passes at every process, so every process takes code 1.
* process_id: tt 0, ss 1, ff 2, sf 3, fs 4
.param trim_code = {process_id == 0 ? 1 : process_id == 1 ? 1 : process_id == 2 ? 1 : process_id == 3 ? 1 : 1}
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2 = {floor(trim_code / 4)}
