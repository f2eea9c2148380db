reference vector printed by ngspice across page breaks
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let fosc = vector(128)
let code = 0
while code < 128
  let fosc[code] = 1.948e9 - 40e3 * code
  let code = code + 1
end
print fosc > print_fosc.txt
.endc
.end
