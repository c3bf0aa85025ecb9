# A regulator's readme, for the datasheet's tests

| Port | Kind | Range | Use |
|---|---|---|---|
| VIN | supply | 1.5 to 3.3 V | battery rail |
| VOUT | output | 1.2 V | force node |
