* bias_point: operating point of zardo_bias at a swing code
* ==============================================================================
* bias_point.sp : node voltages of the bias, the start of clock_chain.sp
* ==============================================================================
* Needs the deck parameters swing6 .. swing0 (0 or 1). The bias outputs feed
* gates only, so the point holds with any load.

vdd     vdd     0  {vdd}
vsw6    swing6  0  {vdd*swing6}
vsw5    swing5  0  {vdd*swing5}
vsw4    swing4  0  {vdd*swing4}
vsw3    swing3  0  {vdd*swing3}
vsw2    swing2  0  {vdd*swing2}
vsw1    swing1  0  {vdd*swing1}
vsw0    swing0  0  {vdd*swing0}
xbias   swing6 swing5 swing4 swing3 swing2 swing1 swing0 vdd vbncore vbndrv vdd 0 zardo_bias

.control
op
foreach node enb ra nref pref ta tb legf leg6 leg5 leg4 leg3 leg2 leg1 leg0 zdrv kick pc
  let value = v(xbias.$node)
  echo "bias_$node = $&value"
end
let value = v(vbncore)
echo "bias_vbncore = $&value"
let value = v(vbndrv)
echo "bias_vbndrv = $&value"
.endc
