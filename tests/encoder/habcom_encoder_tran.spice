Habcom encoder at transistor level, typical corner, 200 MHz clock

* Kit models and cells
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/encoder/habcom_encoder.spice

.param vd=1.8
.temp 27

* Supply and control
Vvdd vdd 0 {vd}
Vvss vss 0 0
Vclk clk 0 PULSE(0 {vd} 2.45n 100p 100p 2.4n 5n)
Vrst rst_n 0 PWL(0 0 4.95n 0 5.05n {vd})

* Thermometer input, one code per cycle changing at the falling clock edge
* The cycle in reset holds code 15, then the codes are 0 15 1 14 7 8 3 12,
* three codes with a bubble (10 with t4 low, 5 with t9 high, 11 with t10 low)
* and finally 6 9 0.
Vt1 t1 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 69.95n {vd} 70.05n 0)
Vt2 t2 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 69.95n {vd} 70.05n 0)
Vt3 t3 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 69.95n {vd} 70.05n 0)
Vt4 t4 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 34.95n {vd} 35.05n 0 39.95n 0 40.05n {vd} 44.95n {vd} 45.05n 0
+ 49.95n 0 50.05n {vd} 69.95n {vd} 70.05n 0)
Vt5 t5 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 34.95n {vd} 35.05n 0 39.95n 0 40.05n {vd} 69.95n {vd} 70.05n 0)
Vt6 t6 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 34.95n {vd} 35.05n 0 39.95n 0 40.05n {vd} 49.95n {vd} 50.05n 0
+ 54.95n 0 55.05n {vd} 69.95n {vd} 70.05n 0)
Vt7 t7 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 34.95n {vd} 35.05n 0 39.95n 0 40.05n {vd} 49.95n {vd} 50.05n 0
+ 54.95n 0 55.05n {vd} 59.95n {vd} 60.05n 0 64.95n 0 65.05n {vd} 69.95n {vd} 70.05n 0)
Vt8 t8 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 24.95n {vd} 25.05n 0 29.95n 0 30.05n {vd} 34.95n {vd} 35.05n 0
+ 39.95n 0 40.05n {vd} 49.95n {vd} 50.05n 0 54.95n 0 55.05n {vd} 59.95n {vd} 60.05n 0
+ 64.95n 0 65.05n {vd} 69.95n {vd} 70.05n 0)
Vt9 t9 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 24.95n {vd} 25.05n 0 39.95n 0 40.05n {vd} 59.95n {vd} 60.05n 0
+ 64.95n 0 65.05n {vd} 69.95n {vd} 70.05n 0)
Vt10 t10 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 24.95n {vd} 25.05n 0 39.95n 0 40.05n {vd} 49.95n {vd} 50.05n 0)
Vt11 t11 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 24.95n {vd} 25.05n 0 39.95n 0 40.05n {vd} 44.95n {vd} 45.05n 0
+ 54.95n 0 55.05n {vd} 59.95n {vd} 60.05n 0)
Vt12 t12 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 24.95n {vd} 25.05n 0 39.95n 0 40.05n {vd} 44.95n {vd} 45.05n 0)
Vt13 t13 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 24.95n {vd} 25.05n 0)
Vt14 t14 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0
+ 19.95n 0 20.05n {vd} 24.95n {vd} 25.05n 0)
Vt15 t15 0 PWL(0 {vd} 4.95n {vd} 5.05n 0 9.95n 0 10.05n {vd} 14.95n {vd} 15.05n 0)

Xencoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 clk rst_n d0 d1 d2 d3 vdd vss
+ habcom_encoder

* Bench load on each output, the macro's real load is added at the top level
C0 d0 0 5f
C1 d1 0 5f
C2 d2 0 5f
C3 d3 0 5f

.control
set num_threads=1
tran 20p 76n

* The bubble codes expect 10, 5 and 10. A low bit just under the top of the
* code is filled, and the top bit then loses its majority.
compose expected values 0 0 15 1 14 7 8 3 12 10 5 10 6 9 0
let failures = 0
let cycle = 0
while cycle < length(expected)
  let when = 5n * (cycle + 1)
  meas tran q0 find v(d0) at=$&when
  meas tran q1 find v(d1) at=$&when
  meas tran q2 find v(d2) at=$&when
  meas tran q3 find v(d3) at=$&when
  let code = (q0 gt 0.9) + 2 * (q1 gt 0.9) + 4 * (q2 gt 0.9) + 8 * (q3 gt 0.9)
  let want = expected[cycle]
  let marginal = 0
  foreach bit q0 q1 q2 q3
    if ($bit gt 0.18) and ($bit lt 1.62)
      let marginal = 1
    end
  end
  echo "CYCLE $&cycle expected $&want d $&code marginal $&marginal"
  if (code ne want) or (marginal ne 0)
    let failures = failures + 1
  end
  let cycle = cycle + 1
end

* Supply current over the twelve cycles of changing codes after reset
meas tran ivdd avg i(vvdd) from=15n to=75n
let supply_ua = -ivdd * 1e6
echo "SUPPLY_UA $&supply_ua"
rusage time totaltime

if failures eq 0
  echo "PASS: habcom_encoder transistor level"
else
  echo "FAIL: habcom_encoder transistor level, $&failures cycles wrong"
end
quit
.endc

.end
