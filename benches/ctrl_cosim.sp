ctrl co-simulation, one fast conversion of a fixed bit pattern

.param period=952n
.param half=476n
.param edge=2n
.csparam supply={vdd}

VDDD VDDD 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 100n {edge} {edge} {half - edge} {period})
RCLK clksrc CLK 100

* rst_n released in phi2, fast speed, schedule running
VRSTN rstsrc 0 pwl(0 0 1.5u 0 {1.5u + edge} {vdd})
RRSTN rstsrc RST_N 1k
VSPEED speedsrc 0 0
RSPEED speedsrc SPEED 1k
VSLICING slicingsrc 0 {vdd}
RSLICING slicingsrc SLICING 1k

* BIT changes at the fall of CLK, as the comparator output does: 1, 1, 0 repeated
VBIT bitsrc 0 pulse({vdd} 0 {100n + 2 * period + half} {edge} {edge} {period - edge} {3 * period})
RBIT bitsrc BIT 1k

.include $ROOT/benches/ctrl_cosim.inc

* Slice enable and reset inputs of the core
XLRST RST 0 cap_cmim w=6.3u l=6.3u
XLNULL NULL_EN 0 cap_cmim w=5.1u l=5.1u
XLEN0 EN0 0 cap_cmim w=3.6u l=3.6u
XLEN1 EN1 0 cap_cmim w=3.6u l=3.6u
XLEN2 EN2 0 cap_cmim w=3.6u l=3.6u
XLEN3 EN3 0 cap_cmim w=3.6u l=3.6u

.control
set num_threads=1
save v(CLK) v(RST) v(NULL_EN) v(EN0) v(EN1) v(EN2) v(EN3) v(DRDY)
+ v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7) v(D8) v(D9)
+ v(D10) v(D11) v(D12) v(D13) v(D14) v(D15) v(D16) v(D17) v(D18)
tran 2n 134u

let mid = supply / 2
let last = length(v(DRDY)) - 1

* Final dout as a signed number
let code = 0
let weight = 1
let bits = vector(19)
let bits[0] = v(D0)[last]
let bits[1] = v(D1)[last]
let bits[2] = v(D2)[last]
let bits[3] = v(D3)[last]
let bits[4] = v(D4)[last]
let bits[5] = v(D5)[last]
let bits[6] = v(D6)[last]
let bits[7] = v(D7)[last]
let bits[8] = v(D8)[last]
let bits[9] = v(D9)[last]
let bits[10] = v(D10)[last]
let bits[11] = v(D11)[last]
let bits[12] = v(D12)[last]
let bits[13] = v(D13)[last]
let bits[14] = v(D14)[last]
let bits[15] = v(D15)[last]
let bits[16] = v(D16)[last]
let bits[17] = v(D17)[last]
let bits[18] = v(D18)[last]
let k = 0
while k < 18
  if bits[k] > mid
    let code = code + weight
  end
  let weight = weight * 2
  let k = k + 1
end
if bits[18] > mid
  let code = code - weight
end

* drdy pulses over the run
let high = v(DRDY) gt mid
let rises = high[1,last] - high[0,last - 1]
let pulses = mean(rises gt 0.5) * last

echo "dout_code = $&code"
echo "drdy_pulses = $&pulses"
.endc

.end
