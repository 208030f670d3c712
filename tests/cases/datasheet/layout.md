The mux sits in two rows.

| row | devices |
|---|---|
| top | MPA, MPB |
