# DCO layout: substrate taps in the unit array

The first unit array had a substrate ring only round its edge, and Magic's full rules flagged about 2,000 places where n diffusion lay more than 15 um from a p tap (LU.2). A unit transistor of l 16 um is 16.6 um long, so a column of units cannot be reached from the ring alone. A vertical tap strip on li now runs in every gap between unit columns and at both sides of the array, and the column pitch grew from 17 to 18 um to make room. The strips join the array's ring at top and bottom.
