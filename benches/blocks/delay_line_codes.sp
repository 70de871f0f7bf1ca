* delay line at all 128 codes, launch rising to cp rising
.include corner.spice
.include netlist.spice

vlaunch launch_source 0 pulse(0 {vdd} 1n 100p 100p 100n 1u)
vclock clock_source 0 dc 0

.options reltol=1e-4 method=gear

.control
set num_threads=1
option noinit

op
let half = v(vio) / 2
set supply = "$&v(vio)"
set half = "$&half"
destroy all

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
  let code = $code
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit5 = floor(code / 32) - 2 * floor(code / 64)
  let bit6 = floor(code / 64)
  let level = bit0 * $supply
  alter vcode0 dc = $&level
  let level = bit1 * $supply
  alter vcode1 dc = $&level
  let level = bit2 * $supply
  alter vcode2 dc = $&level
  let level = bit3 * $supply
  alter vcode3 dc = $&level
  let level = bit4 * $supply
  alter vcode4 dc = $&level
  let level = bit5 * $supply
  alter vcode5 dc = $&level
  let level = bit6 * $supply
  alter vcode6 dc = $&level
  destroy all
  tran 10p 16n 0 20p

  * a failed measure keeps its old value, so both start from an impossible time
  let launched = -1
  let clocked = -1
  meas tran launched when v(launch)=$half rise=1
  meas tran clocked when v(cp)=$half rise=1
  let delay = (clocked - launched) * 1e9
  echo "code $code $&delay"
end
.endc
.end
