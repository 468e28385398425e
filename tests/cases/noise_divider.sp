Resistive divider noise
* Thermal noise only, so every density is flat. With the input divided by
* two, the input-referred density is 4kT*(4*r1||r2 + 4*r3).

.param rtop=1k rbottom=1k rminus=1k

vm in 0 dc 0 ac 1
r1 in outp {rtop}
r2 outp 0 {rbottom}
r3 outn 0 {rminus}

.control
set num_threads=1
noise v(outp,outn) vm dec 20 10 100k 1
setplot noise1
write noise_divider.raw all
.endc
.end
