* The die's underdrive code for each process corner, picked by the corner's proc (tt 0, ss 1, ff 2, sf 3, fs 4).
* Until the production trim exists, every corner holds the code chosen at typical.
* A code of -1 keeps the die's code, and the read-window map sets each code in turn.
.param code = -1
.param die_code = {proc == 0 ? 3 : proc == 1 ? 3 : proc == 2 ? 3 : proc == 3 ? 3 : 3}
.param trim_code = {code < 0 ? die_code : code}
.param trim0 = {trim_code - 2*floor(trim_code/2)}
.param trim1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim3 = {floor(trim_code/8)}
