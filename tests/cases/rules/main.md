|Rule     |Description                          |Value
|---------|-------------------------------------|------
|Gat.a    |5.8.  Gat.a Min. GatPoly width       |0.13
|Cnt.a    |5.14.  Cnt.a Min. and max. Cont width|0.16
|M2.a     |5.17. M2.a Min. Metal2 width         |0.2
