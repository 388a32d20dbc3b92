* chosen code for every process until the production trim target writes this file
* process_id: tt 0, ss 1, ff 2, sf 3, fs 4
.param trim_code = {process_id == 0 ? 2 : process_id == 1 ? 1 : process_id == 2 ? 3 : process_id == 3 ? 1 : 3}
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2 = {floor(trim_code / 4)}
