Levels of H and HN of the cross-coupled pair in its four input states

* Inputs step through every ordered pair of the states 00, 01, 10 and 11 (A first), 20 ns each:
* 00 01 00 10 00 11 01 10 01 11 10 11 00.
* A and B are ramps through sg13g2_inv_1, and H and HN each load a sg13g2_inv_1.
* H and HN have no pins, so the loads reach them by their inner names.
.option klu method=gear abstol=1e-9 reltol=1e-4
VDD vdd 0 {vdd}
Va src_a 0 pwl(0 {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0 120n 0 120.05n {vdd}
+ 140n {vdd} 140.05n 0 160n 0 160.05n {vdd} 180n {vdd} 180.05n 0 240n 0 240.05n {vdd})
XDa a src_a vdd 0 sg13g2_inv_1
Vb src_b 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 40n 0 40.05n {vdd} 100n {vdd} 100.05n 0 140n 0 140.05n {vdd}
+ 160n {vdd} 160.05n 0 200n 0 200.05n {vdd} 220n {vdd} 220.05n 0 240n 0 240.05n {vdd})
XDb b src_b vdd 0 sg13g2_inv_1
XDUT a b vdd 0 bagel_prim_xpair
XLh hb xdut.h vdd 0 sg13g2_inv_1
XLhn hnb xdut.hn vdd 0 sg13g2_inv_1

* Kit devices of the pair's sizes pass a weak level while carrying 100 nA W/L, which
* empties the few fF on H or HN within a few nanoseconds, so the level settles below it.
XMp weak_p 0 0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
Ip vdd weak_p {100n * 0.4 / 0.13}
XMn weak_n vdd vdd 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
In weak_n 0 {100n * 0.3 / 0.13}

.control
set num_threads=1
op
let p_weak_bound_pct = 100 * v(weak_p) / v(vdd)
let n_weak_bound_pct = 100 * (v(vdd) - v(weak_n)) / v(vdd)
print p_weak_bound_pct n_weak_bound_pct
tran 10p 260n

* H and HN half a nanosecond before each state ends, on a 10 ps grid
linearize v(vdd) v(xdut.h) v(xdut.hn)
let supply = v(vdd)[0]
let h = vector(13)
let hn = vector(13)
let k = 0
while k lt 13
  let index = 2000 * k + 1950
  let h[k] = v(xdut.h)[index]
  let hn[k] = v(xdut.hn)[index]
  let k = k + 1
end

* driven levels by state: H and HN where A differs from B, H at 00, HN at 11
let unequal = vector(13) * 0
let unequal[1] = 1
let unequal[3] = 1
let unequal[6] = 1
let unequal[7] = 1
let unequal[8] = 1
let unequal[10] = 1
let zeros = vector(13) * 0
let zeros[0] = 1
let zeros[2] = 1
let zeros[4] = 1
let zeros[12] = 1
let ones = vector(13) * 0
let ones[5] = 1
let ones[9] = 1
let ones[11] = 1

* a driven level on the wrong side of half the supply is an error
let wrong = unequal * ((h lt supply / 2) + (hn gt supply / 2)) + zeros * (h gt supply / 2) + ones * (hn lt supply / 2)
let errors = mean(wrong) * length(wrong)

* strong levels short of their rail, and weak levels from their rail, as a share of the supply
let high_loss = supply - h
let strong_loss = ((high_loss gt hn) * high_loss + (high_loss le hn) * hn) * unequal
let strong_loss_pct = 100 * vecmax(strong_loss) / supply
let weak_level_pct = 100 * vecmax(zeros * h + ones * (supply - hn)) / supply
print errors strong_loss_pct weak_level_pct
.endc
.end
