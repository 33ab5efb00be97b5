# 94 Least-squares segments double the law table

## 1 Failure

The temperature law is chosen as the cheapest table whose fixed-point error before the output rounding stays within 0.004 K over every density from -55 to 150 C. With a least-squares fit in each segment's own variable, the straight-line table of 64 segments (42 of them reached) missed that budget by the fit alone, so the choice fell on 128 segments. The candidates are listed below, as printed by `python3 -m menta.law --costs` with the least-squares fit (numpy model of the fixed point, no simulation, worst error on every 16th density code and every segment edge).

| Order | Segments reached | F | Worst error |
|---|---|---|---|
| 1 | 42 | none | 0.00497 K (fit alone) |
| 1 | 83 | 3 | 0.00307 K |
| 2 | 11 | 3 | 0.00339 K |
| 3 | 4 | none | 0.00430 K (fit alone) |
| 3 | 6 | 3 | 0.00365 K |

## 2 Cause

Within a short segment the law is close to a parabola. A least-squares line leaves its largest error at the segment's ends, about 4/3 of the error of the best line in the worst-case sense, and the budget is a worst case.

## 3 Fix

Each segment is fitted by Lawson's reweighted least squares (40 steps), which approaches the equal-ripple fit, and the constant term of every segment is then centred on the segment's own fixed-point error. The same command then gives 0.00390 K for the straight line of 64 segments with F = 6, checked at every density code from X_LOW to X_HIGH, which is the table chosen. The quadratic table keeps 11 segments (0.00346 K, F = 3), and the cubic one passes with 4 segments (0.00392 K, F = 4).

## 4 Order of the table

menta_temperature shares one multiplier, so a higher order costs strobe periods and not area, and the generator ranks the tables that convert within 40 periods by their coefficient bits. The quadratic table of 11 segments (594 bits) and the cubic one of 4 segments (288 bits, 44 periods) are smaller than the straight line's 1,764 bits. The quadratic table was rejected because its codes fall as the density rises, which the generator checks at every density code: the code drops by one at 60 of the 10.7 million codes. The law is convex in the density at the cold end and concave at the hot end, so the quadratic coefficient is negative in the upper seven of the 11 segments. There the floored Horner product can step back by one unit as the density rises, and at some codes that crosses a rounding edge of the output. A straight line with a positive slope cannot step back within a segment, and its segment edges are checked. The cubic table is over the 40 periods. The straight line of 42 segments is therefore the table in use (20 periods of multiplies).
