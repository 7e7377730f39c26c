* TYPICAL TRIM CODE
* the code whose LSB lies nearest 24 ps at tt_027C_1v80, from the trim bench
.param trim_code = 4
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4)}
