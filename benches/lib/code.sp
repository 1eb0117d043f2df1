* Default boost code, measured at tt as the code whose zero sits nearest the TIA load pole
.param default_code = 3
.param code_bit0 = {default_code - 2*floor(default_code/2)}
.param code_bit1 = {floor(default_code/2) - 2*floor(default_code/4)}
.param code_bit2 = {floor(default_code/4)}
