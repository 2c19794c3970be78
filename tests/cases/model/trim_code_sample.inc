* a die code line as make trim writes it
.param code = -1
.param die_code = {proc == 0 ? 6 : proc == 1 ? 7 : proc == 2 ? 5 : proc == 3 ? 8 : 4}
