|Rule     |Description                            |Value (um) |
|---------|---------------------------------------|-----------|
| Gat.c   | Min. GatPoly extension over Activ     | 0.18      |
| Cnt.g   | Cont must be within Activ or GatPoly  | -         |
| GFil.i  | Max. GatPoly:nofill area              | 400 x 400 |
