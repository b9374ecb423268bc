* thresholds: a train of detector events of growing length, for the shortest one flagged
.include rails.spice

* ways of forming an event:
*   1  det_dio, VX to -0.6 V
*   2  det_xc, NDR rising under a low PDR
*   3  det_xc, PDR falling under a high NDR
.param way=1
.csparam way={way}

* events as the detector bench forms them
.param edge_gate=100p edge_vx=50p edge_logic=50p
.param vx_low=-0.6
.param edge={way == 1 ? edge_vx : edge_gate}

* 150 to 600 ps in 10 ps steps, one every 8 ns
* Events are 8 ns apart because both detectors need time to recover. With 4 ns between them det_dio's
* threshold at tt came out 10 ps lower than with 8 or 12 ns, and at ss_cold det_xc flagged an event
* near its threshold 3.2 ns after it started. The train below has a line for each of the events.
.param first=150p step=10p events=46 spacing=8n t_first=6n quiet=2n
.func event_at(k) {t_first + k*spacing}
.func event_length(k) {first + k*step}
.param tstop={event_at(events)}
.csparam first={first}
.csparam step={step}
.csparam events={events}
.csparam spacing={spacing}
.csparam t_first={t_first}
.csparam quiet={quiet}
.csparam vddd_level={vddd}

* TEST_EN on at 1 ns
vtest_en test_en_src 0 pwl(0 0 1n 0 {1n+edge_logic} {vddd})
rtest_en test_en_src test_en 100

* unit waveforms: the other gate's step at 2 ns, and the event train
vset set 0 pwl(0 0 2n 0 {2n+edge_gate} 1)
vtrain train 0 pwl(0 0
+ {event_at(0)} 0 {event_at(0)+edge} 1 {event_at(0)+event_length(0)} 1 {event_at(0)+event_length(0)+edge} 0
+ {event_at(1)} 0 {event_at(1)+edge} 1 {event_at(1)+event_length(1)} 1 {event_at(1)+event_length(1)+edge} 0
+ {event_at(2)} 0 {event_at(2)+edge} 1 {event_at(2)+event_length(2)} 1 {event_at(2)+event_length(2)+edge} 0
+ {event_at(3)} 0 {event_at(3)+edge} 1 {event_at(3)+event_length(3)} 1 {event_at(3)+event_length(3)+edge} 0
+ {event_at(4)} 0 {event_at(4)+edge} 1 {event_at(4)+event_length(4)} 1 {event_at(4)+event_length(4)+edge} 0
+ {event_at(5)} 0 {event_at(5)+edge} 1 {event_at(5)+event_length(5)} 1 {event_at(5)+event_length(5)+edge} 0
+ {event_at(6)} 0 {event_at(6)+edge} 1 {event_at(6)+event_length(6)} 1 {event_at(6)+event_length(6)+edge} 0
+ {event_at(7)} 0 {event_at(7)+edge} 1 {event_at(7)+event_length(7)} 1 {event_at(7)+event_length(7)+edge} 0
+ {event_at(8)} 0 {event_at(8)+edge} 1 {event_at(8)+event_length(8)} 1 {event_at(8)+event_length(8)+edge} 0
+ {event_at(9)} 0 {event_at(9)+edge} 1 {event_at(9)+event_length(9)} 1 {event_at(9)+event_length(9)+edge} 0
+ {event_at(10)} 0 {event_at(10)+edge} 1 {event_at(10)+event_length(10)} 1 {event_at(10)+event_length(10)+edge} 0
+ {event_at(11)} 0 {event_at(11)+edge} 1 {event_at(11)+event_length(11)} 1 {event_at(11)+event_length(11)+edge} 0
+ {event_at(12)} 0 {event_at(12)+edge} 1 {event_at(12)+event_length(12)} 1 {event_at(12)+event_length(12)+edge} 0
+ {event_at(13)} 0 {event_at(13)+edge} 1 {event_at(13)+event_length(13)} 1 {event_at(13)+event_length(13)+edge} 0
+ {event_at(14)} 0 {event_at(14)+edge} 1 {event_at(14)+event_length(14)} 1 {event_at(14)+event_length(14)+edge} 0
+ {event_at(15)} 0 {event_at(15)+edge} 1 {event_at(15)+event_length(15)} 1 {event_at(15)+event_length(15)+edge} 0
+ {event_at(16)} 0 {event_at(16)+edge} 1 {event_at(16)+event_length(16)} 1 {event_at(16)+event_length(16)+edge} 0
+ {event_at(17)} 0 {event_at(17)+edge} 1 {event_at(17)+event_length(17)} 1 {event_at(17)+event_length(17)+edge} 0
+ {event_at(18)} 0 {event_at(18)+edge} 1 {event_at(18)+event_length(18)} 1 {event_at(18)+event_length(18)+edge} 0
+ {event_at(19)} 0 {event_at(19)+edge} 1 {event_at(19)+event_length(19)} 1 {event_at(19)+event_length(19)+edge} 0
+ {event_at(20)} 0 {event_at(20)+edge} 1 {event_at(20)+event_length(20)} 1 {event_at(20)+event_length(20)+edge} 0
+ {event_at(21)} 0 {event_at(21)+edge} 1 {event_at(21)+event_length(21)} 1 {event_at(21)+event_length(21)+edge} 0
+ {event_at(22)} 0 {event_at(22)+edge} 1 {event_at(22)+event_length(22)} 1 {event_at(22)+event_length(22)+edge} 0
+ {event_at(23)} 0 {event_at(23)+edge} 1 {event_at(23)+event_length(23)} 1 {event_at(23)+event_length(23)+edge} 0
+ {event_at(24)} 0 {event_at(24)+edge} 1 {event_at(24)+event_length(24)} 1 {event_at(24)+event_length(24)+edge} 0
+ {event_at(25)} 0 {event_at(25)+edge} 1 {event_at(25)+event_length(25)} 1 {event_at(25)+event_length(25)+edge} 0
+ {event_at(26)} 0 {event_at(26)+edge} 1 {event_at(26)+event_length(26)} 1 {event_at(26)+event_length(26)+edge} 0
+ {event_at(27)} 0 {event_at(27)+edge} 1 {event_at(27)+event_length(27)} 1 {event_at(27)+event_length(27)+edge} 0
+ {event_at(28)} 0 {event_at(28)+edge} 1 {event_at(28)+event_length(28)} 1 {event_at(28)+event_length(28)+edge} 0
+ {event_at(29)} 0 {event_at(29)+edge} 1 {event_at(29)+event_length(29)} 1 {event_at(29)+event_length(29)+edge} 0
+ {event_at(30)} 0 {event_at(30)+edge} 1 {event_at(30)+event_length(30)} 1 {event_at(30)+event_length(30)+edge} 0
+ {event_at(31)} 0 {event_at(31)+edge} 1 {event_at(31)+event_length(31)} 1 {event_at(31)+event_length(31)+edge} 0
+ {event_at(32)} 0 {event_at(32)+edge} 1 {event_at(32)+event_length(32)} 1 {event_at(32)+event_length(32)+edge} 0
+ {event_at(33)} 0 {event_at(33)+edge} 1 {event_at(33)+event_length(33)} 1 {event_at(33)+event_length(33)+edge} 0
+ {event_at(34)} 0 {event_at(34)+edge} 1 {event_at(34)+event_length(34)} 1 {event_at(34)+event_length(34)+edge} 0
+ {event_at(35)} 0 {event_at(35)+edge} 1 {event_at(35)+event_length(35)} 1 {event_at(35)+event_length(35)+edge} 0
+ {event_at(36)} 0 {event_at(36)+edge} 1 {event_at(36)+event_length(36)} 1 {event_at(36)+event_length(36)+edge} 0
+ {event_at(37)} 0 {event_at(37)+edge} 1 {event_at(37)+event_length(37)} 1 {event_at(37)+event_length(37)+edge} 0
+ {event_at(38)} 0 {event_at(38)+edge} 1 {event_at(38)+event_length(38)} 1 {event_at(38)+event_length(38)+edge} 0
+ {event_at(39)} 0 {event_at(39)+edge} 1 {event_at(39)+event_length(39)} 1 {event_at(39)+event_length(39)+edge} 0
+ {event_at(40)} 0 {event_at(40)+edge} 1 {event_at(40)+event_length(40)} 1 {event_at(40)+event_length(40)+edge} 0
+ {event_at(41)} 0 {event_at(41)+edge} 1 {event_at(41)+event_length(41)} 1 {event_at(41)+event_length(41)+edge} 0
+ {event_at(42)} 0 {event_at(42)+edge} 1 {event_at(42)+event_length(42)} 1 {event_at(42)+event_length(42)+edge} 0
+ {event_at(43)} 0 {event_at(43)+edge} 1 {event_at(43)+event_length(43)} 1 {event_at(43)+event_length(43)+edge} 0
+ {event_at(44)} 0 {event_at(44)+edge} 1 {event_at(44)+event_length(44)} 1 {event_at(44)+event_length(44)+edge} 0
+ {event_at(45)} 0 {event_at(45)+edge} 1 {event_at(45)+event_length(45)} 1 {event_at(45)+event_length(45)+edge} 0)

* gates and switch node, scaled from the unit waveforms
.param pdr_set={way == 2 ? 1 : 0} pdr_event={way == 3 ? 1 : 0}
.param ndr_set={way == 3 ? 1 : 0} ndr_event={way == 2 ? 1 : 0}
.param vx_event={way == 1 ? 1 : 0}
bpdr pdr_src 0 v={vdd - (vdd - vssp)*(pdr_set*v(set) + pdr_event*v(train))}
rpdr pdr_src pdr 10
bndr ndr_src 0 v={vddn*(ndr_set*v(set) + ndr_event*v(train))}
rndr ndr_src ndr 10
bvx vx_src 0 v={vx_low*vx_event*v(train)}
rvx vx_src vx 5

* detectors
xxc vddd vddn vssp vb 0 test_en pdr ndr xc_flag det_xc
xdio vddd 0 test_en vx dio_flag det_dio
cxc_pin xc_flag 0 5f
cdio_pin dio_flag 0 5f

.save v(xc_flag) v(dio_flag)
.tran 2p {tstop} 0 10p

.control
run
if way = 1
  let flag = v(dio_flag)
else
  let flag = v(xc_flag)
end
let threshold = vddd_level/2

* each event's flag peak up to the next event
* The flag must be low for the quiet time before every event and before the end of the run.
* Otherwise one event's flag runs into the next and may be counted against the wrong length.
let flagged = 0
let shortest = 1
let longest = -1
let unread = 0
let busy = 0
let k = 0
while k <= events
  let t_start = t_first + k*spacing
  let t_quiet = t_start - quiet
  let noise = -100
  meas tran noise max flag from=$&t_quiet to=$&t_start
  let unread = unread + (noise lt -50)
  let busy = busy + (noise gt threshold)
  if k < events
    let t_end = t_start + spacing
    let length_k = first + k*step
    let peak = -100
    meas tran peak max flag from=$&t_start to=$&t_end
    let unread = unread + (peak lt -50)
    if peak gt threshold
      let flagged = flagged + 1
      if length_k lt shortest
        let shortest = length_k
      end
    else
      if length_k gt longest
        let longest = length_k
      end
    end
  end
  let k = k + 1
end

* threshold figures
let flagged_events = flagged
let shortest_flagged_ps = shortest*1e12
let longest_ignored_ps = longest*1e12
print flagged_events
if unread > 0
  echo "Error: a flag measurement failed"
else
  if busy > 0
    echo "Error: a flag is high in the quiet time before an event"
  else
    if flagged = 0
      echo "Error: no event flagged, the threshold is above the train"
    else
      if flagged = events
        echo "Error: every event flagged, the threshold is below the train"
      else
        if abs(shortest - longest - step) > step/10
          echo "Error: a flagged event is shorter than an ignored one"
        end
        print shortest_flagged_ps longest_ignored_ps
      end
    end
  end
end
rusage time
.endc
.end
