* smallest VDS of the non-diode filter devices over the input range vmid +/- 0.15 V
let in_low = vdd_level / 2 - 0.15
let in_high = vdd_level / 2 + 0.15
dc vin $&in_low $&in_high 0.03
let m = vecmin(v(xlpf.tail))
let m = (m + vecmin(v(xlpf.da) - v(xlpf.tail)) - abs(m - vecmin(v(xlpf.da) - v(xlpf.tail)))) / 2
let m = (m + vecmin(v(xlpf.db) - v(xlpf.tail)) - abs(m - vecmin(v(xlpf.db) - v(xlpf.tail)))) / 2
let m = (m + vecmin(v(xlpf.dpa) - v(xlpf.tail)) - abs(m - vecmin(v(xlpf.dpa) - v(xlpf.tail)))) / 2
let m = (m + vecmin(v(xlpf.dpb) - v(xlpf.tail)) - abs(m - vecmin(v(xlpf.dpb) - v(xlpf.tail)))) / 2
let m = (m + vecmin(v(vdd) - v(flt)) - abs(m - vecmin(v(vdd) - v(flt)))) / 2
let m = (m + vecmin(v(vdd) - v(xlpf.fb)) - abs(m - vecmin(v(vdd) - v(xlpf.fb)))) / 2
let m = (m + vecmin(v(flt)) - abs(m - vecmin(v(flt)))) / 2
