* supply: supply current averaged over a transient
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop

* idle input; the current is averaged over the last 10 ns of 20 ns
VINP sp 0 0.9
VINN sn 0 0.9
.tran 10p 20n

.control
set num_threads=1
save i(VDD)
run
meas tran idd_avg avg i(VDD) from=10n to=20n
let idd_ma = -idd_avg * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
