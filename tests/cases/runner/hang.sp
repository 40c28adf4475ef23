* RC transient with a maximum step so small it runs for hours
vin in 0 pulse(0 1 0 1p 1p 1n 2n)
rin in out 1k
cout out 0 1p
.control
tran 1p 10n 0 1e-30
let out_v = v(out)[0]
print out_v
.endc
.end
