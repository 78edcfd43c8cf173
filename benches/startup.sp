hawcol reference start-up, slow supply ramp and fast power-down release
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference
vvccd vccd 0 {vccd}
vramp vdda_ramp 0 pwl(0 0 1u 0 11u {vdd})
vvdd vdda 0 {vdd}
vvref vref_src 0 0.5
rref vref_src vref 1k

* logic levels through kit buffers, trim code 16
vtrimhigh trim_high 0 {vccd}
xblow 0 0 0 vccd vccd trim_low sky130_fd_sc_hd__buf_2
xbhigh trim_high 0 0 vccd vccd trim_msb sky130_fd_sc_hd__buf_2
xbpd 0 0 0 vccd vccd pd_low sky130_fd_sc_hd__buf_2
vrelease release_drive 0 pwl(0 {vccd} 2u {vccd} 2.005u 0)
xbrelease release_drive 0 0 vccd vccd pd_release sky130_fd_sc_hd__buf_2

* each core in reset as a follower, with the adc capacitor on out and its own supply current
* metered, so the bias starts loaded by its amplifier and trim dac as drawn
vrsthigh rst_high 0 {vccd}
xbrst rst_high 0 0 vccd vccd amp_rst sky130_fd_sc_hd__buf_2

* slow: vdda ramps over 10 us from 1 us with pd low
vmeterslow vdda_ramp supplyslow 0
xcoreslow supplyslow 0 pd_low vref colslow outslow amp_rst trim_low trim_low trim_low trim_low trim_low trim_msb hawcol_core
xadcslow outslow 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* fast: vdda up, pd falls at 2 us
vmeterfast vdda supplyfast 0
xcorefast supplyfast 0 pd_release vref colfast outfast amp_rst trim_low trim_low trim_low trim_low trim_low trim_msb hawcol_core
xadcfast outfast 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* always on, gives the operating current
vmeteron vdda supplyon 0
xcoreon supplyon 0 pd_low vref colon outon amp_rst trim_low trim_low trim_low trim_low trim_low trim_msb hawcol_core
xadcon outon 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* the start-up is judged on a 5 us limit, so a 50 ns largest step is ample
.option klu

.control
set num_threads=1
save i(vmeterslow) i(vmeterfast) i(vmeteron)
tran 5n 30u 0 50n
let operating = i(vmeteron)[length(time)-1]
let started = 1
if operating < 5e-6
  let started = 0
end

* last time each bias is below 80% of the operating current, limit 5 us
* after the ramp ends or after pd falls
let current = i(vmeterslow)
let startslow = 0
let k = 0
while k < length(current)
  if time[k] > 11e-6
    if current[k] < 0.8*operating
      let startslow = (time[k]-11e-6)*1e6
    end
  end
  let k = k+1
end
let finalslow = current[length(current)-1]
if startslow > 5
  let started = 0
end
if abs(finalslow/operating-1) > 0.1
  let started = 0
end
let current = i(vmeterfast)
let startfast = 0
let k = 0
while k < length(current)
  if time[k] > 2e-6
    if current[k] < 0.8*operating
      let startfast = (time[k]-2e-6)*1e6
    end
  end
  let k = k+1
end
let finalfast = current[length(current)-1]
if startfast > 5
  let started = 0
end
if abs(finalfast/operating-1) > 0.1
  let started = 0
end

let operating_ua = operating*1e6
echo "operating current $&operating_ua uA"
echo "start_slow_us = $&startslow"
echo "start_fast_us = $&startfast"
echo "started = $&started"
.endc
.end
