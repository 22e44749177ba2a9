* =============================================================================
* mcu.inc  microcontroller and ADC bench models
* =============================================================================
* Ideal behavioural elements: bench models only, never part of the channel.

.model mcu_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* -----------------------------------------------------------------------------
* Read sequence
* -----------------------------------------------------------------------------
* tm counts microseconds (1 V/us) from the rising edge of hold and is emptied
* by arm (a 1 V pulse before each event): ADC cap emptied at 0.5 us, sample
* from 1 to 3 us, clear from 3.5 to 23.5 us. pclr, plck and pwin are the
* pedestal read (clear, lockout and sample windows, 0 to 1).
.subckt mcu_read vdd hold arm pclr plck pwin clear lockout sample empty tm
btm   0     tm    i = ((v(hold) > 0.9 || v(tm) > 0.02) && v(tm) < 40) ? 1u : 0
ctm   tm    0     1p
stm   tm    0     arm   0     mcu_switch
.func mcu_ramp(x) {min(max(x/0.005, 0), 1)}
bclr  clrd  0     v = v(vdd)*max(v(pclr), mcu_ramp(v(tm) - 3.5) - mcu_ramp(v(tm) - 23.5))
block lckd  0     v = v(vdd)*v(plck)
bsmp  sample 0    v = max(v(pwin), mcu_ramp(v(tm) - 1) - mcu_ramp(v(tm) - 3))
bemp  empty 0     v = mcu_ramp(v(tm) - 0.5) - mcu_ramp(v(tm) - 0.9)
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
