* SUPPLY AND REFERENCE
rsup vsupply vdd 1
vrefsource vrefsource 0 {vref}
rref vrefsource vref 10k

* TRIM CODE
vtrim4 trim4source 0 {vdd*floor(code/16)}
vtrim3 trim3source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0source 0 {vdd*(code-2*floor(code/2))}
rtrim4 trim4source trim4 1k
rtrim3 trim3source trim3 1k
rtrim2 trim2source trim2 1k
rtrim1 trim1source trim1 1k
rtrim0 trim0source trim0 1k

* CONTROL INPUTS
rclk clksource clk 1k
ren ensource en 1k
rsel selsource sel 1k

* OUTPUT AND ELECTRODE LOADS
cout vout 0 20p
celec elec 0 1p

xdut vdd 0 clk en vref trim4 trim3 trim2 trim1 trim0 sel vout elec alfhiv
