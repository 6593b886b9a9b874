* Cutoff search at the code pins. The deck sets vector "target" (Hz) and has the
* sources vsupply, vcodeset and vcode0 to vcode7, the output at outp and outn, and a
* 1 V differential AC drive. It leaves the best code on the pins and in "best".
* A code of 0 or more on vcodeset is taken as it is, and a negative one is searched.
* With the variable search_map set it also prints the cutoff of codes 0 to 255.
* With the variable search_seed set it skips the bisection and scans the codes within
* "seedspan" of the code in vector "seed", whatever vcodeset holds, and then unsets it.
.control

* CACHE AND CODE
if $?search_cache
else
  let fcmap = vector(256) * 0
  set search_cache
end
let fixed = @vcodeset[dc]
let vsup = @vsupply[dc]
let lo = 0
let hi = 255
let phase = 0
let scanidx = 0
let best = -1
let besterr = 1e9
let mapcode = 0
let span = 8
let recentred = 0
if fixed >= 0
  let phase = 2
end
if $?search_seed
  let span = seedspan
  let hi = seed
  let phase = 1
end

* BISECTION, THEN EIGHT CODES EACH SIDE
* Phases: 0 bisection, 1 scan, 2 a fixed code, 3 the map, 9 done.
while phase < 9
  if phase = 0
    let dcode = floor((lo + hi) / 2)
  end
  if phase = 1
    let dcode = hi - span + scanidx
    let scanidx = scanidx + 1
  end
  if phase = 2
    let dcode = fixed
  end
  if phase = 3
    let dcode = mapcode
    let mapcode = mapcode + 1
  end
  let inrange = (dcode >= 0) * (dcode <= 255)
  if inrange > 0
    if fcmap[dcode] = 0
      let rest = dcode
      let bitno = 0
      while bitno < 8
        let level = vsup * (rest - 2 * floor(rest / 2))
        let rest = floor(rest / 2)
        set bitname = "$&bitno"
        alter @vcode$bitname[dc] = $&level
        let bitno = bitno + 1
      end
      save outp outn
      ac dec 40 1k 50meg
      let gain_db = db(v(outp) - v(outn))
      let gain0 = 1e9
      meas ac gain0 find gain_db at=1e3
      if gain0 = 1e9
        echo "Error: low-frequency gain not measured at code $&dcode"
        quit 1
      end
      let corner_db = gain0 - 3
      let fcut = -1
      meas ac fcut when gain_db=$&corner_db fall=last
      if fcut < 0
        echo "Error: cutoff not measured at code $&dcode"
        quit 1
      end
      let fcmap[dcode] = fcut
      set searchplot = $curplot
      setplot const
      destroy $searchplot
    end
    let fnow = fcmap[dcode]
    if phase = 0
      if fnow >= target
        let hi = dcode
      else
        let lo = dcode
      end
      if hi - lo <= 1
        let phase = 1
      end
    end
    if phase = 3
      let map_mhz = fnow / 1e6
      echo "map_$&dcode = $&map_mhz"
    else
      if phase > 0
        let err = abs(fnow / target - 1)
        if err < besterr
          let besterr = err
          let best = dcode
        end
      end
    end
  end

  * next phase
  if phase = 2
    let phase = 9
  end
  * A best code at the edge of the scan may hide a better one beyond it, so the
  * scan moves there, at most eight times. Codes already run come from the cache.
  if phase = 1
    if scanidx > 2 * span
      let phase = 9
      let atedge = (abs(best - hi) >= span) * (best >= 1) * (best <= 254)
      if atedge > 0
        if recentred >= 8
          echo "Error: cutoff search still at the edge of its scan after eight moves"
          quit 1
        end
        let hi = best
        let scanidx = 0
        let recentred = recentred + 1
        let phase = 1
      end
      if phase = 9
        if $?search_map
          let phase = 3
        end
      end
    end
  end
  if mapcode > 255
    let phase = 9
  end
end

unset search_seed

* LEAVE THE BEST CODE ON THE PINS
if best < 0
  echo "Error: cutoff search found no code"
  quit 1
end
let bestfc = fcmap[best]
let besterr = 100 * (bestfc / target - 1)
let rest = best
let bitno = 0
while bitno < 8
  let level = vsup * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  set bitname = "$&bitno"
  alter @vcode$bitname[dc] = $&level
  let bitno = bitno + 1
end
.endc
