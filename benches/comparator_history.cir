* Comparator trip point against the array state

.param xin=0 qstart=0 study=0
.param before1=0 before2=0 before3=0 after1=0 after2=0 after3=0
.include comparator_fixture.spice

* Array groups
* Each side has three groups of unary elements (64, 64 and 120 units) and
* the lower array (8 units), each with its elements' bottom-plate lines.
* A group's level is +1 with side p on VREF and side n on ground, -1 the
* other way round and 0 at VCM. A group is driven by one element driver
* with m set to the group's element count. A single driver of the summed
* size is not the same, because its switches become single wide fingers
* with another resistance a unit (design failures, "Group drivers of the
* summed size").
xcp1 topp bp1 cap_cmim w=1.7u l=1.7u m=64
xcp2 topp bp2 cap_cmim w=1.7u l=1.7u m=64
xcp3 topp bp3 cap_cmim w=1.7u l=1.7u m=120
xcp4 topp bp4 cap_cmim w=1.7u l=1.7u m=8
xcn1 topn bn1 cap_cmim w=1.7u l=1.7u m=64
xcn2 topn bn2 cap_cmim w=1.7u l=1.7u m=64
xcn3 topn bn3 cap_cmim w=1.7u l=1.7u m=120
xcn4 topn bn4 cap_cmim w=1.7u l=1.7u m=8
xlinep1 bp1 vss cparasitic c=48f
xlinep2 bp2 vss cparasitic c=48f
xlinep3 bp3 vss cparasitic c=90f
xlinep4 bp4 vss cparasitic c=12f
xlinen1 bn1 vss cparasitic c=48f
xlinen2 bn2 vss cparasitic c=48f
xlinen3 bn3 vss cparasitic c=90f
xlinen4 bn4 vss cparasitic c=12f

* Group moves
* The groups hold their levels "before" while the input is sampled and
* take their levels "after" at 31.2 ns, while the comparator resets
* between its two decisions. The lower array's drivers (k = 4, 2, 1 and 1)
* are taken as four of k = 2.
vraise1 raise1 0 pwl(0 {before1 > 0.5 ? vdd : 0} 31.2n {before1 > 0.5 ? vdd : 0} 31.3n {after1 > 0.5 ? vdd : 0})
vlower1 lower1 0 pwl(0 {before1 < -0.5 ? vdd : 0} 31.2n {before1 < -0.5 ? vdd : 0} 31.3n {after1 < -0.5 ? vdd : 0})
vraise2 raise2 0 pwl(0 {before2 > 0.5 ? vdd : 0} 31.2n {before2 > 0.5 ? vdd : 0} 31.3n {after2 > 0.5 ? vdd : 0})
vlower2 lower2 0 pwl(0 {before2 < -0.5 ? vdd : 0} 31.2n {before2 < -0.5 ? vdd : 0} 31.3n {after2 < -0.5 ? vdd : 0})
vraise3 raise3 0 pwl(0 {before3 > 0.5 ? vdd : 0} 31.2n {before3 > 0.5 ? vdd : 0} 31.3n {after3 > 0.5 ? vdd : 0})
vlower3 lower3 0 pwl(0 {before3 < -0.5 ? vdd : 0} 31.2n {before3 < -0.5 ? vdd : 0} 31.3n {after3 < -0.5 ? vdd : 0})
xdp1 bp1 raise1 lower1 vref vcm vdd vss dac_driver k=8 m=8
xdp2 bp2 raise2 lower2 vref vcm vdd vss dac_driver k=8 m=8
xdp3 bp3 raise3 lower3 vref vcm vdd vss dac_driver k=8 m=15
xdp4 bp4 vss vss vref vcm vdd vss dac_driver k=2 m=4
xdn1 bn1 lower1 raise1 vref vcm vdd vss dac_driver k=8 m=8
xdn2 bn2 lower2 raise2 vref vcm vdd vss dac_driver k=8 m=8
xdn3 bn3 lower3 raise3 vref vcm vdd vss dac_driver k=8 m=15
xdn4 bn4 vss vss vref vcm vdd vss dac_driver k=2 m=4

* study switch
* The control language cannot read a parameter, so it reads this node.
vstudy studyflag 0 {study}
rstudy studyflag 0 1meg

.control
save v(q) v(topp) v(topn) v(vdd) v(studyflag) v(xdut.lp) v(xdut.ln)

* Points
* Point 0 is the sign decision, with every element at VCM and no decision
* before it. Every other point is the decision that follows a move, after
* the decision that leads to that state in a conversion: low before more
* elements on VREF, high before more on ground. The previous decision
* matters, because the output latch couples back into the latch nodes
* (design failures, "Comparator hysteresis through the output latch").
* The study adds twelve points after the seven axis points: four more on
* the axes, then four mixed states, each after a low and a high decision.
compose vrefunits values 0 64 128 248 0 0 0 120 184 0 0 64 64 64 64 128 128 120 120
compose groundunits values 0 0 0 0 64 128 248 0 0 120 184 64 64 120 120 120 120 128 128
compose previous values 0 (-1) (-1) (-1) 1 1 1 (-1) (-1) 1 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1
compose beforeone values 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1 (-1) (-1)
compose beforetwo values 0 0 0 0 0 0 0 0 0 0 0 (-1) 0 0 0 1 1 (-1) 0
compose beforethree values 0 0 0 0 0 0 0 0 0 0 0 0 0 (-1) 0 (-1) 0 0 1
compose afterone values 0 1 1 1 (-1) (-1) (-1) 0 1 0 (-1) 1 1 1 1 1 1 (-1) (-1)
compose aftertwo values 0 0 1 1 0 (-1) (-1) 0 0 0 0 (-1) (-1) 0 0 1 1 (-1) (-1)
compose afterthree values 0 0 0 1 0 0 (-1) 1 1 (-1) (-1) 0 0 (-1) (-1) (-1) (-1) 1 1

* axis points for each study point's guess and sum
compose fromaxis values 0 0 0 0 0 0 0 1 2 4 5 1 1 1 1 2 2 7 7
compose toaxis values 0 0 0 0 0 0 0 2 3 5 6 4 4 9 9 9 9 5 5

* Search settings
* The guesses and the step were set from runs at the four corners. The
* guesses fell within 0.05 mV of the trip point, except by 0.34 mV for
* the first point on the ground axis at ff_hot, whose shift comes from the
* previous decision, and a corner took 19 to 29 trials. The search steps
* out from the guess by 0.028 mV, doubling, until the decision flips, then
* halves the bracket to 0.03 mV or less (0.005 mV in the study).
let axispoints = 7
let studypoints = 19
let points = axispoints
let resolution = 0.03e-3
let firststep = 0.028e-3
let largest = 12
let unitshift = 3.762e-3
let unitshifts = vector(studypoints) * 0
let trips = vector(studypoints) * 0
let found = vector(studypoints) * 0
let study = 0
let point = 0
let guess = 0
let moved = 0
let input = 0
let residue = 0
let decision = 0
let anchorinput = 0
let anchorresidue = 0
let target = 0
let step = 0
let haslow = 0
let hashigh = 0
let low = 0
let high = 0
let trial = 0
let searching = 0
let value = 0
let aimed = 0
let slope = 1
let firstinput = 0
let firstresidue = 0
let undecided = 0

while point lt points
  let value = beforeone[point]
  alterparam before1 = $&value
  let value = beforetwo[point]
  alterparam before2 = $&value
  let value = beforethree[point]
  alterparam before3 = $&value
  let value = afterone[point]
  alterparam after1 = $&value
  let value = aftertwo[point]
  alterparam after2 = $&value
  let value = afterthree[point]
  alterparam after3 = $&value

  * Guess the trip point
  * The sign decision trips near -0.06 mV at every corner. Each axis point
  * takes the point before it on its axis, and the first on the ground
  * axis takes the first on the VREF axis.
  let guess = -0.06e-3
  if (point ge 1) & (point le 6)
    let guess = trips[point - 1]
  end
  if point eq 4
    let guess = trips[1]
  end
  if (point ge 7) & (point le 10)
    let guess = trips[fromaxis[point]] + (trips[toaxis[point]] - trips[fromaxis[point]]) * (vrefunits[point] + groundunits[point] - vrefunits[fromaxis[point]] - groundunits[fromaxis[point]]) / (vrefunits[toaxis[point]] + groundunits[toaxis[point]] - vrefunits[fromaxis[point]] - groundunits[fromaxis[point]])
  end
  if point gt 10
    let guess = trips[fromaxis[point]] + trips[toaxis[point]] - trips[0]
  end

  * Predict the input for the guess
  * The shift a unit comes from the point of the same size before.
  if point eq 2
    let unitshift = unitshifts[1]
  end
  if (point ge 4) & (point le 6)
    let unitshift = unitshifts[point - 3]
  end
  if point eq 3
    let unitshift = unitshifts[2] + (unitshifts[2] - unitshifts[1]) * 120 / 64
  end
  let moved = (afterone[point] - beforeone[point]) * 64 + (aftertwo[point] - beforetwo[point]) * 64 + (afterthree[point] - beforethree[point]) * 120
  let anchorinput = guess - unitshift * moved
  let anchorresidue = guess

  * Search the trip point
  * Trials alter the input sources rather than reset, which would cost
  * another second each. The top plates then start each trial from the
  * input of the point's first trial, and at slow corners they follow only
  * about 80 % of a change in 10 ns of tracking. Each trial therefore aims
  * from the last one along the slope of the last two.
  let target = guess
  let step = firststep
  let haslow = 0
  let hashigh = 0
  let trial = 0
  let undecided = 0
  let searching = 1
  alterparam xin = $&anchorinput
  reset
  while searching
    let input = anchorinput + (target - anchorresidue) / slope
    let value = input / 2
    alter vinp dc = $&value
    let value = -input / 2
    alter vinn dc = $&value
    if point eq 0
      tran 0.1n 20n
      let difference = v(topp) - v(topn)
      meas tran reached find difference at=13.9n
      meas tran latched find v(q) at=19.5n
      meas tran latchp find v(xdut.lp) at=19.5n
      meas tran latchn find v(xdut.ln) at=19.5n
    else
      tran 0.1n 52.5n
      let difference = v(topp) - v(topn)
      meas tran reached find difference at=45.1n
      meas tran latched find v(q) at=52n
      meas tran latchp find v(xdut.lp) at=52n
      meas tran latchn find v(xdut.ln) at=52n
    end
    let residue = reached
    * The output latch holds the previous decision until the next one is
    * made, so a trial whose latch nodes have not split by the read voids
    * the point.
    let decision = latched gt (v(vdd)[0] / 2)
    if abs(latchp - latchn) lt (v(vdd)[0] / 2)
      let undecided = undecided + 1
    end
    let study = v(studyflag)[0] gt 0.5
    destroy all
    if trial eq 0
      let firstinput = input
      let firstresidue = residue
    else
      if abs(input - anchorinput) gt 1e-6
        let slope = (residue - anchorresidue) / (input - anchorinput)
        if (slope lt 0.5) | (slope gt 1.2)
          let slope = 1
        end
      end
    end
    let anchorinput = input
    let anchorresidue = residue
    if decision
      if (hashigh eq 0) | (residue lt high)
        let high = residue
      end
      let hashigh = 1
    else
      if (haslow eq 0) | (residue gt low)
        let low = residue
      end
      let haslow = 1
    end
    let trial = trial + 1
    if study
      let points = studypoints
      let resolution = 0.005e-3
      let largest = 16
    end

    * Step out until the decision flips, then halve
    if haslow & hashigh
      let target = (low + high) / 2
      if ((high - low) le resolution) | (high lt low)
        let searching = 0
      end
    else
      let aimed = abs(residue - target) le (firststep / 2)
      if hashigh
        if aimed | (target ge high)
          let target = high - step
          let step = step * 2
        end
      else
        if aimed | (target le low)
          let target = low + step
          let step = step * 2
        end
      end
    end
    if trial ge largest
      let searching = 0
    end
  end

  * The first trial gives the next point's shift a unit
  if moved ne 0
    let unitshift = (firstresidue - firstinput) / moved
    let unitshifts[point] = unitshift
  end
  let trips[point] = (low + high) / 2
  let found[point] = haslow & hashigh & (high ge low) & (undecided eq 0)
  let value = unitshift * 1e3
  echo history point $&point: $&trial trials, residues from $&low to $&high, $&value mV a unit
  if undecided gt 0
    echo history point $&point: the latch had not decided at the read in $&undecided trials
  end
  let point = point + 1
end

* Print the points
* A point whose search did not bracket its trip point has no figure.
echo history_points = $&points
let point = 0
let complete = 1
let largesttrip = trips[0]
let smallesttrip = trips[0]
while point lt points
  let value = vrefunits[point]
  echo history_vref_units{$&point} = $&value
  let value = groundunits[point]
  echo history_ground_units{$&point} = $&value
  if study
    let value = previous[point]
    echo history_previous{$&point} = $&value
  end
  if found[point]
    let value = trips[point] * 1e3
    echo history_trip{$&point}_mv = $&value
  else
    echo history point $&point fell outside the search window
    let complete = 0
  end
  if trips[point] gt largesttrip
    let largesttrip = trips[point]
  end
  if trips[point] lt smallesttrip
    let smallesttrip = trips[point]
  end
  let point = point + 1
end

* Compare each mixed point with the sum of its axis points
if study
  let point = 11
  while point lt points
    let value = (trips[point] - trips[fromaxis[point]] - trips[toaxis[point]] + trips[0]) * 1e3
    echo history_sum_error{$&point}_mv = $&value
    let point = point + 1
  end
end

if complete
  let value = (largesttrip - smallesttrip) * 1e3
  echo history_spread_mv = $&value
else
  echo no history spread, because a trip point is missing
end
.endc
