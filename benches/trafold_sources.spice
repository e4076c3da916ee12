* Trafold bench sources

* references and bias from the bench
.param vrefp_level=1.6127
.param vrefn_level=0.3842
.param ibias_current=20u

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* references
vrefp VREFP 0 {vrefp_level}
vrefn VREFN 0 {vrefn_level}

* bias current, sunk from the diode-connected PMOS
vbias_meter IBIAS ibias_sink 0
ibias ibias_sink 0 {ibias_current}

* trim bits at VDDD levels, through 1 kohm drivers
.func trim_bit(word, bit) {vddd*(floor(word/2**bit) - 2*floor(word/2**(bit+1)))}
vtrim_offset0 trim_offset0_src 0 {trim_bit(trim_offset_word, 0)}
vtrim_offset1 trim_offset1_src 0 {trim_bit(trim_offset_word, 1)}
vtrim_offset2 trim_offset2_src 0 {trim_bit(trim_offset_word, 2)}
vtrim_offset3 trim_offset3_src 0 {trim_bit(trim_offset_word, 3)}
vtrim_gain0 trim_gain0_src 0 {trim_bit(trim_gain_word, 0)}
vtrim_gain1 trim_gain1_src 0 {trim_bit(trim_gain_word, 1)}
vtrim_gain2 trim_gain2_src 0 {trim_bit(trim_gain_word, 2)}
vtrim_gain3 trim_gain3_src 0 {trim_bit(trim_gain_word, 3)}
rtrim_offset0 trim_offset0_src TRIM_OFFSET0 1k
rtrim_offset1 trim_offset1_src TRIM_OFFSET1 1k
rtrim_offset2 trim_offset2_src TRIM_OFFSET2 1k
rtrim_offset3 trim_offset3_src TRIM_OFFSET3 1k
rtrim_gain0 trim_gain0_src TRIM_GAIN0 1k
rtrim_gain1 trim_gain1_src TRIM_GAIN1 1k
rtrim_gain2 trim_gain2_src TRIM_GAIN2 1k
rtrim_gain3 trim_gain3_src TRIM_GAIN3 1k

* 100 MHz clock through 50 ohm with 100 ps edges, first rising edge at 5 ns
vclock clock_src 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 10n)
rclock clock_src CLK 50
