* Code reversals on each slope of a ramp, invalid codes, and codes 0 to 4 missing from either slope.
* Needs codes, nconv, nturn (the conversion at the top of the ramp) and read_ok.
.control
let errors = 0
let seen_up = vector(8)*0
let seen_down = vector(8)*0
let n = 0
while n lt nconv
  let c = codes[n]
  if c gt 4
    let errors = errors + 1
  end
  if n le nturn
    let seen_up[$&c] = 1
    if n gt 0
      if c lt codes[n-1]
        let errors = errors + 1
      end
    end
  end
  if n ge nturn
    let seen_down[$&c] = 1
    if n gt nturn
      if c gt codes[n-1]
        let errors = errors + 1
      end
    end
  end
  let n = n + 1
end
let errors = errors + 5 - seen_up[0] - seen_up[1] - seen_up[2] - seen_up[3] - seen_up[4]
let errors = errors + 5 - seen_down[0] - seen_down[1] - seen_down[2] - seen_down[3] - seen_down[4]
if read_ok eq 1
  echo "codes $&codes"
  echo "order_errors = $&errors"
else
  echo "order_errors: a code could not be read"
end
.endc
