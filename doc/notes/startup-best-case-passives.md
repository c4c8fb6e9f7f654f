# Start-up with best-case passives at ss

At the crossings of the ranges, start-up from a dead driver rail took 53.1 ns at ss_hot_bcs and 53.5 ns at ss_cold_bcs against the 50 ns row (`make crossings`, extracted core), while the five corners take at most 46.9 ns (ss_cold). With best-case passives the steady switch-gate duty at ss is 49.4 to 50.1%, against about 52% with worst-case ones. During start-up the duty climbs from about 20% towards that value as the filtered input rail settles, with the 13 to 16 ns time constant of the first filter section, and the settle test needs ten cycles between 45 and 55%. A lower steady duty therefore crosses 45% later.

The two direct fixes collide with other rows. A faster first filter section lets more driver-rail ripple through, and the driver-rail sideband at ss_cold_bcs is already -33.8 dBc against -33 dBc. A higher duty at ss moves tt towards the 55% edge of the duty row, where the highest of 16 mismatch samples reads 54.0%. The case is not mended and stands in the open list as `crossing_startup`.
