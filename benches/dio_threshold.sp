* det_dio threshold: VX events of 180 to 440 ps in 5 ps steps, 3 ns apart, then one of 1 ns
.param edge_vx=50p edge_logic=50p long=1n
.param vx_low=-0.6
.csparam half={vddd/2}

* logic rail
Vvddd vddd_src 0 {vddd}
Rvddd vddd_src vddd 0.1
Cvddd vddd vddd_esr 10n
Rvddd_esr vddd_esr 0 10m

* TEST_EN on at 1 ns
Vtest_en test_en_src 0 pwl(0 0 1n 0 {1n+edge_logic} {vddd})
Rtest_en test_en_src test_en 100

* switch node: below -0.3 V for exactly the step's width
Vvx vx_src 0 pwl(0 0
+ 4n 0 {4n+edge_vx} {vx_low} {4n+180p} {vx_low} {4n+180p+edge_vx} 0
+ 7n 0 {7n+edge_vx} {vx_low} {7n+185p} {vx_low} {7n+185p+edge_vx} 0
+ 10n 0 {10n+edge_vx} {vx_low} {10n+190p} {vx_low} {10n+190p+edge_vx} 0
+ 13n 0 {13n+edge_vx} {vx_low} {13n+195p} {vx_low} {13n+195p+edge_vx} 0
+ 16n 0 {16n+edge_vx} {vx_low} {16n+200p} {vx_low} {16n+200p+edge_vx} 0
+ 19n 0 {19n+edge_vx} {vx_low} {19n+205p} {vx_low} {19n+205p+edge_vx} 0
+ 22n 0 {22n+edge_vx} {vx_low} {22n+210p} {vx_low} {22n+210p+edge_vx} 0
+ 25n 0 {25n+edge_vx} {vx_low} {25n+215p} {vx_low} {25n+215p+edge_vx} 0
+ 28n 0 {28n+edge_vx} {vx_low} {28n+220p} {vx_low} {28n+220p+edge_vx} 0
+ 31n 0 {31n+edge_vx} {vx_low} {31n+225p} {vx_low} {31n+225p+edge_vx} 0
+ 34n 0 {34n+edge_vx} {vx_low} {34n+230p} {vx_low} {34n+230p+edge_vx} 0
+ 37n 0 {37n+edge_vx} {vx_low} {37n+235p} {vx_low} {37n+235p+edge_vx} 0
+ 40n 0 {40n+edge_vx} {vx_low} {40n+240p} {vx_low} {40n+240p+edge_vx} 0
+ 43n 0 {43n+edge_vx} {vx_low} {43n+245p} {vx_low} {43n+245p+edge_vx} 0
+ 46n 0 {46n+edge_vx} {vx_low} {46n+250p} {vx_low} {46n+250p+edge_vx} 0
+ 49n 0 {49n+edge_vx} {vx_low} {49n+255p} {vx_low} {49n+255p+edge_vx} 0
+ 52n 0 {52n+edge_vx} {vx_low} {52n+260p} {vx_low} {52n+260p+edge_vx} 0
+ 55n 0 {55n+edge_vx} {vx_low} {55n+265p} {vx_low} {55n+265p+edge_vx} 0
+ 58n 0 {58n+edge_vx} {vx_low} {58n+270p} {vx_low} {58n+270p+edge_vx} 0
+ 61n 0 {61n+edge_vx} {vx_low} {61n+275p} {vx_low} {61n+275p+edge_vx} 0
+ 64n 0 {64n+edge_vx} {vx_low} {64n+280p} {vx_low} {64n+280p+edge_vx} 0
+ 67n 0 {67n+edge_vx} {vx_low} {67n+285p} {vx_low} {67n+285p+edge_vx} 0
+ 70n 0 {70n+edge_vx} {vx_low} {70n+290p} {vx_low} {70n+290p+edge_vx} 0
+ 73n 0 {73n+edge_vx} {vx_low} {73n+295p} {vx_low} {73n+295p+edge_vx} 0
+ 76n 0 {76n+edge_vx} {vx_low} {76n+300p} {vx_low} {76n+300p+edge_vx} 0
+ 79n 0 {79n+edge_vx} {vx_low} {79n+305p} {vx_low} {79n+305p+edge_vx} 0
+ 82n 0 {82n+edge_vx} {vx_low} {82n+310p} {vx_low} {82n+310p+edge_vx} 0
+ 85n 0 {85n+edge_vx} {vx_low} {85n+315p} {vx_low} {85n+315p+edge_vx} 0
+ 88n 0 {88n+edge_vx} {vx_low} {88n+320p} {vx_low} {88n+320p+edge_vx} 0
+ 91n 0 {91n+edge_vx} {vx_low} {91n+325p} {vx_low} {91n+325p+edge_vx} 0
+ 94n 0 {94n+edge_vx} {vx_low} {94n+330p} {vx_low} {94n+330p+edge_vx} 0
+ 97n 0 {97n+edge_vx} {vx_low} {97n+335p} {vx_low} {97n+335p+edge_vx} 0
+ 100n 0 {100n+edge_vx} {vx_low} {100n+340p} {vx_low} {100n+340p+edge_vx} 0
+ 103n 0 {103n+edge_vx} {vx_low} {103n+345p} {vx_low} {103n+345p+edge_vx} 0
+ 106n 0 {106n+edge_vx} {vx_low} {106n+350p} {vx_low} {106n+350p+edge_vx} 0
+ 109n 0 {109n+edge_vx} {vx_low} {109n+355p} {vx_low} {109n+355p+edge_vx} 0
+ 112n 0 {112n+edge_vx} {vx_low} {112n+360p} {vx_low} {112n+360p+edge_vx} 0
+ 115n 0 {115n+edge_vx} {vx_low} {115n+365p} {vx_low} {115n+365p+edge_vx} 0
+ 118n 0 {118n+edge_vx} {vx_low} {118n+370p} {vx_low} {118n+370p+edge_vx} 0
+ 121n 0 {121n+edge_vx} {vx_low} {121n+375p} {vx_low} {121n+375p+edge_vx} 0
+ 124n 0 {124n+edge_vx} {vx_low} {124n+380p} {vx_low} {124n+380p+edge_vx} 0
+ 127n 0 {127n+edge_vx} {vx_low} {127n+385p} {vx_low} {127n+385p+edge_vx} 0
+ 130n 0 {130n+edge_vx} {vx_low} {130n+390p} {vx_low} {130n+390p+edge_vx} 0
+ 133n 0 {133n+edge_vx} {vx_low} {133n+395p} {vx_low} {133n+395p+edge_vx} 0
+ 136n 0 {136n+edge_vx} {vx_low} {136n+400p} {vx_low} {136n+400p+edge_vx} 0
+ 139n 0 {139n+edge_vx} {vx_low} {139n+405p} {vx_low} {139n+405p+edge_vx} 0
+ 142n 0 {142n+edge_vx} {vx_low} {142n+410p} {vx_low} {142n+410p+edge_vx} 0
+ 145n 0 {145n+edge_vx} {vx_low} {145n+415p} {vx_low} {145n+415p+edge_vx} 0
+ 148n 0 {148n+edge_vx} {vx_low} {148n+420p} {vx_low} {148n+420p+edge_vx} 0
+ 151n 0 {151n+edge_vx} {vx_low} {151n+425p} {vx_low} {151n+425p+edge_vx} 0
+ 154n 0 {154n+edge_vx} {vx_low} {154n+430p} {vx_low} {154n+430p+edge_vx} 0
+ 157n 0 {157n+edge_vx} {vx_low} {157n+435p} {vx_low} {157n+435p+edge_vx} 0
+ 160n 0 {160n+edge_vx} {vx_low} {160n+440p} {vx_low} {160n+440p+edge_vx} 0
+ 163n 0 {163n+edge_vx} {vx_low} {163n+long} {vx_low} {163n+long+edge_vx} 0)

Rvx vx_src vx 5

Xdio vddd 0 test_en vx dio_flag det_dio
Cdio_pin dio_flag 0 5f

.save v(dio_flag) v(xdio.event) v(xdio.event_late) v(xdio.run) v(xdio.t1_done) v(xdio.trip)
.tran 2p 166n 0 10p

.control
run

* shortest flagged and longest ignored width
let k = 0
let flagged_ps = 0
let ignored_ps = 0
while k < 53
  let width = 180 + 5*k
  let from = 4e-9 + 3e-9*k
  let to = from + 2.9e-9
  let peak = 0
  meas tran peak max v(dio_flag) from=$&from to=$&to
  if peak > half
    if flagged_ps = 0
      let flagged_ps = width
    end
  else
    let ignored_ps = width
  end
  let k = k + 1
end
if flagged_ps = 0
  echo "no event up to 440 ps was flagged"
else
  let dio_threshold_ps = flagged_ps
  let dio_ignored_ps = ignored_ps
  print dio_threshold_ps dio_ignored_ps
end

* pieces of the threshold on the 1 ns event: timer from run to trip, first half, stretch
meas tran t_event_rise when v(xdio.event)=$&half rise=1 td=162.9n
meas tran t_event_fall when v(xdio.event)=$&half fall=1 td=162.9n
meas tran t_run_rise when v(xdio.run)=$&half rise=1 td=162.9n
meas tran t_t1_done when v(xdio.t1_done)=$&half rise=1 td=162.9n
meas tran t_trip when v(xdio.trip)=$&half rise=1 td=162.9n
meas tran t_late_fall when v(xdio.event_late)=$&half fall=1 td=162.9n
let dio_timer_ps = 1e12*(t_trip - t_run_rise)
let dio_first_half_ps = 1e12*(t_t1_done - t_run_rise)
let dio_stretch_ps = 1e12*(t_late_fall - t_event_fall)
let dio_front_ps = 1e12*(t_event_fall - t_event_rise) - 1000
print dio_timer_ps dio_first_half_ps dio_stretch_ps dio_front_ps
.endc

.end
