* corner index for the settled-start tables, from the corner_index parameter where one is given
* or else from the supply and temperature, which tell the five corners of the main set apart,
* and the typical process at the two ends of the temperature range, where the mismatch rows run
op
let supply = @vsup[dc]
let temperature = v(celsius)
let corner = v(cornerindex)
if corner < 0
  if abs(supply - 1.8) < 0.01 & abs(temperature - 27) < 0.5
    let corner = 0
  end
  if abs(supply - 1.62) < 0.01 & abs(temperature + 40) < 0.5
    let corner = 1
  end
  if abs(supply - 1.62) < 0.01 & abs(temperature - 85) < 0.5
    let corner = 2
  end
  if abs(supply - 1.98) < 0.01 & abs(temperature + 40) < 0.5
    let corner = 3
  end
  if abs(supply - 1.98) < 0.01 & abs(temperature - 85) < 0.5
    let corner = 4
  end
  if abs(supply - 1.8) < 0.01 & abs(temperature + 40) < 0.5
    let corner = 13
  end
  if abs(supply - 1.8) < 0.01 & abs(temperature - 85) < 0.5
    let corner = 14
  end
end
set corner_index = "$&corner"
echo "corner index $corner_index"
