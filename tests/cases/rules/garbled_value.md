|Rule     |Description                          |Value
|---------|-------------------------------------|------
|Gat.a    |5.8.  Gat.a Min. GatPoly width       |0.1 3
