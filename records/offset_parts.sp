offset_parts: untrimmed output offset of one mismatch sample, split by block
.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* the offset bench's pixel and loads
vdd vdd 0 {vdd}
vvss vss 0 0
rrfin rfin vss 50
vpd pd_drive vss 0
rpd pd_drive pd 200
xiref iref iref_source
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code}
cvop vop vss 1p
cvon von vss 1p
xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd vss pixel

.options method=gear reltol=1e-4

.control
set num_threads=1

* whole sample
op
let vos = 1000 * (v(vop) - v(von))
let ddet = 1000 * (v(xpix.xcore.detp) - v(xpix.xcore.detn))
echo "vos_mv = $&vos"
echo "ddet_mv = $&ddet"
set before = "$&vos"

* One group after another is set back to its nominal devices and left there, so
* the parts and the rest add up to the whole sample. An HBT is nominal at area 1,
* a resistor with no standard deviations drawn.
set hbt_main = (
+ q.xpix.xcore.xdet.xq1_01.qnpn13g2 q.xpix.xcore.xdet.xq1_02.qnpn13g2 q.xpix.xcore.xdet.xq1_03.qnpn13g2 q.xpix.xcore.xdet.xq1_04.qnpn13g2
+ q.xpix.xcore.xdet.xq1_05.qnpn13g2 q.xpix.xcore.xdet.xq1_06.qnpn13g2 q.xpix.xcore.xdet.xq1_07.qnpn13g2 q.xpix.xcore.xdet.xq1_08.qnpn13g2
+ q.xpix.xcore.xdet.xq2_01.qnpn13g2 q.xpix.xcore.xdet.xq2_02.qnpn13g2 q.xpix.xcore.xdet.xq2_03.qnpn13g2 q.xpix.xcore.xdet.xq2_04.qnpn13g2
+ q.xpix.xcore.xdet.xq2_05.qnpn13g2 q.xpix.xcore.xdet.xq2_06.qnpn13g2 q.xpix.xcore.xdet.xq2_07.qnpn13g2 q.xpix.xcore.xdet.xq2_08.qnpn13g2 )
set hbt_dummy = (
+ q.xpix.xcore.xdet.xq3_01.qnpn13g2 q.xpix.xcore.xdet.xq3_02.qnpn13g2 q.xpix.xcore.xdet.xq3_03.qnpn13g2 q.xpix.xcore.xdet.xq3_04.qnpn13g2
+ q.xpix.xcore.xdet.xq3_05.qnpn13g2 q.xpix.xcore.xdet.xq3_06.qnpn13g2 q.xpix.xcore.xdet.xq3_07.qnpn13g2 q.xpix.xcore.xdet.xq3_08.qnpn13g2
+ q.xpix.xcore.xdet.xq4_01.qnpn13g2 q.xpix.xcore.xdet.xq4_02.qnpn13g2 q.xpix.xcore.xdet.xq4_03.qnpn13g2 q.xpix.xcore.xdet.xq4_04.qnpn13g2
+ q.xpix.xcore.xdet.xq4_05.qnpn13g2 q.xpix.xcore.xdet.xq4_06.qnpn13g2 q.xpix.xcore.xdet.xq4_07.qnpn13g2 q.xpix.xcore.xdet.xq4_08.qnpn13g2 )
set hbt_q5 = (
+ q.xpix.xcore.xdet.xq5_01.qnpn13g2 q.xpix.xcore.xdet.xq5_02.qnpn13g2 q.xpix.xcore.xdet.xq5_03.qnpn13g2 q.xpix.xcore.xdet.xq5_04.qnpn13g2
+ q.xpix.xcore.xdet.xq5_05.qnpn13g2 q.xpix.xcore.xdet.xq5_06.qnpn13g2 q.xpix.xcore.xdet.xq5_07.qnpn13g2 q.xpix.xcore.xdet.xq5_08.qnpn13g2 )
set hbt_video = (
+ q.xpix.xcore.xvid.xqp_01.qnpn13g2 q.xpix.xcore.xvid.xqp_02.qnpn13g2 q.xpix.xcore.xvid.xqp_03.qnpn13g2 q.xpix.xcore.xvid.xqp_04.qnpn13g2
+ q.xpix.xcore.xvid.xqp_05.qnpn13g2 q.xpix.xcore.xvid.xqp_06.qnpn13g2 q.xpix.xcore.xvid.xqp_07.qnpn13g2 q.xpix.xcore.xvid.xqp_08.qnpn13g2
+ q.xpix.xcore.xvid.xqn_01.qnpn13g2 q.xpix.xcore.xvid.xqn_02.qnpn13g2 q.xpix.xcore.xvid.xqn_03.qnpn13g2 q.xpix.xcore.xvid.xqn_04.qnpn13g2
+ q.xpix.xcore.xvid.xqn_05.qnpn13g2 q.xpix.xcore.xvid.xqn_06.qnpn13g2 q.xpix.xcore.xvid.xqn_07.qnpn13g2 q.xpix.xcore.xvid.xqn_08.qnpn13g2 )

* detector main pair Q1 Q2
foreach device $hbt_main
  alter $device area = 1
end
op
let vos = 1000 * (v(vop) - v(von))
let part = $before - vos
echo "main_mv = $&part"
set before = "$&vos"

* detector dummy pair Q3 Q4
foreach device $hbt_dummy
  alter $device area = 1
end
op
let vos = 1000 * (v(vop) - v(von))
let part = $before - vos
echo "dummy_mv = $&part"
set before = "$&vos"

* reference diode Q5
foreach device $hbt_q5
  alter $device area = 1
end
op
let vos = 1000 * (v(vop) - v(von))
let part = $before - vos
echo "q5_mv = $&part"
set before = "$&vos"

* detector loads RD
foreach device n.xpix.xcore.xdet.xrdp.nr1 n.xpix.xcore.xdet.xrdn.nr1
  alter $device nsmm_rsh = 0
  alter $device nsmm_w = 0
  alter $device nsmm_l = 0
end
op
let vos = 1000 * (v(vop) - v(von))
let part = $before - vos
echo "rd_mv = $&part"
set before = "$&vos"

* video pair
foreach device $hbt_video
  alter $device area = 1
end
op
let vos = 1000 * (v(vop) - v(von))
let part = $before - vos
echo "video_pair_mv = $&part"
set before = "$&vos"

* video loads
foreach device n.xpix.xcore.xvid.xrlp.nr1 n.xpix.xcore.xvid.xrln.nr1
  alter $device nsmm_rsh = 0
  alter $device nsmm_w = 0
  alter $device nsmm_l = 0
end
op
let vos = 1000 * (v(vop) - v(von))
let part = $before - vos
echo "video_loads_mv = $&part"
set before = "$&vos"

* video tails and degeneration
foreach device n.xpix.xcore.xvid.xrtp.nr1 n.xpix.xcore.xvid.xrtn.nr1 n.xpix.xcore.xvid.xrdeg.nr1
  alter $device nsmm_rsh = 0
  alter $device nsmm_w = 0
  alter $device nsmm_l = 0
end
op
let vos = 1000 * (v(vop) - v(von))
let part = $before - vos
echo "video_tails_mv = $&part"
set before = "$&vos"

* the rest: bias block, LNA, fixture and any systematic offset
echo "rest_mv = $&vos"
.endc

.end
