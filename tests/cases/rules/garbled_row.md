|Rule     |Description                          |Value
|---------|-------------------------------------|------
|Gat.a    |5.8.  Gat.a Min. GatPoly width       |0.13
|Gat.b    |5.8.  Gat.b Min. GatPoly space or notch
