meason_core follower offset at every trim code, and the code nearest zero
.include bench/core_follower.inc

.control
let offsets = vector(64)
let code = 0
while code < 64
  let bit5 = floor(code / 32)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alterparam b5 = $&bit5
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  op
  let offsets[code] = (v(out) - v(vcm)) * 1e3
  let offset_now = offsets[code]
  echo "$&code $&offset_now" >> codes_offsets.txt
  destroy op1
  let code = code + 1
end

let best_code = 0
let best_mv = offsets[0]
let code = 1
while code < 64
  if abs(offsets[code]) < abs(best_mv)
    let best_code = code
    let best_mv = offsets[code]
  end
  let code = code + 1
end
let steps_monotonic = 1
let code = 1
while code < 64
  if offsets[code] <= offsets[code - 1]
    let steps_monotonic = 0
  end
  let code = code + 1
end
echo "best_code = $&best_code"
echo "best_mv = $&best_mv"
echo "monotonic = $&steps_monotonic"
.endc
.end
