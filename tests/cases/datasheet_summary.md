
# CACE Summary for ringmos_p_6x4_w0p3

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| On-current           | ngspice              | ion             | 580 uA     | 602.261 uA   | ​          | ​            | 1240 uA    | 1006.950 uA  | Pass ✅   |
| Off-current          | ngspice              | ioff            | ​          | ​            | ​          | ​            | 42 nA      | 3.508 nA     | Pass ✅   |
| Area                 | magic_area           | area            | ​          | ​            | ​          | ​            | 35 um²     | 33.340 um²   | Pass ✅   |

