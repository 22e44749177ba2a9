* =============================================================================
* mcu.inc  microcontroller and ADC bench models
* =============================================================================
* Ideal behavioural elements: bench models only, never part of the channel.

.model mcu_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* -----------------------------------------------------------------------------
* Read sequence
* -----------------------------------------------------------------------------
* tm counts microseconds (1 V/us) from the rising edge of hold and is emptied
* by arm (a 1 V pulse before each event); the windows are gated off while arm
* is high, since tm sweeps through them as it empties. The ADC cap is emptied 0.5 us
* before each sample; samples start s1 and s2 us after hold (s2 < 0: none)
* and last 2 us; clear is high from c0 to c0 + 20 us. pclr, plck and pwin
* are the pedestal read (clear, lockout and sample windows, 0 to 1).
.subckt mcu_read vdd hold arm pclr plck pwin clear lockout sample empty tm s1=1 s2=-1 c0=3.5
btm   0     tm    i = ((v(hold) > 0.9 || v(tm) > 0.02) && v(tm) < c0 + 30) ? 1u : 0
ctm   tm    0     1p
stm   tm    0     arm   0     mcu_switch
.func mcu_ramp(x) {min(max(x/0.005, 0), 1)}
.func mcu_window(x, start, width) {mcu_ramp(x - start) - mcu_ramp(x - start - width)}
bclr  clrd  0     v = v(vdd)*max(v(pclr), (v(arm) < 0.5)*mcu_window(v(tm), c0, 20))
block lckd  0     v = v(vdd)*v(plck)
bsmp  sample 0    v = max(v(pwin), (v(arm) < 0.5)*(mcu_window(v(tm), s1, 2) + (s2 > 0 ? mcu_window(v(tm), s2, 2) : 0)))
bemp  empty 0     v = (v(arm) < 0.5)*(mcu_window(v(tm), s1 - 0.5, 0.4) + (s2 > 0 ? mcu_window(v(tm), s2 - 0.5, 0.4) : 0))
rclr  clrd  clear   1k
rlck  lckd  lockout 1k
.ends mcu_read

* -----------------------------------------------------------------------------
* ADC sampling input
* -----------------------------------------------------------------------------
* 10 pF behind a 1 kOhm switch, emptied to 0 V before each sample
.subckt mcu_adc out sample empty adc
sadc  out   adc   sample 0    mcu_switch
cadc  adc   0     10p
semp  adc   0     empty  0    mcu_switch
.ends mcu_adc
