* s22 of each symbol through the 50 ohm port at rf_out, worst printed as s22_db
.control
let worst = -1000
let symbol = 0
while symbol < 4
  let ibit = floor(symbol / 2)
  let qbit = (symbol eq 1) + (symbol eq 2)
  alterparam idata = $&ibit
  alterparam qdata = $&qbit
  reset
  run
  let gamma = 2 * v(rf_out) - 1
  let s22_symbol = db(gamma)
  echo "s22_symbol$&symbol = $&s22_symbol"
  if s22_symbol gt worst
    let worst = s22_symbol
  end
  let symbol = symbol + 1
end
echo "s22_db = $&worst"
.endc
