| Mode | Block | Worst margin (mV) | Device | Code |
|---|---|---|---|---|
| filter | shadow | 48.2 | xdut.xcore.xshadow.xe4 | 30 |
