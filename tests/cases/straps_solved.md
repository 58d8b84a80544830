| Cell | Loop | Feeds | Solved (pH) | Estimate (pH) | Solved / estimate | Tetrahedra | Order | Seconds |
|---|---|---|---|---|---|---|---|---|
| reference | bar | none | 18.11 | 17.08 | 1.06 | 98346 | 2 | 56 |
| bench | ret | lstrap_ret | 8.50 | none | none | 1000 | 2 | 10 |
| bench | pair (dret) | lstrap_dret | 6.00 | none | none | 1000 | 2 | 10 |
| other | ret | lstrap_ret | 1.00 | none | none | 1000 | 2 | 10 |
