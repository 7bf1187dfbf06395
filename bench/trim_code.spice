* ----------------------------------------------------------------------------
* trim_code.spice    trim inputs from the trim parameter
* ----------------------------------------------------------------------------

* Offset binary, trim6 first, each bit at vdd or vss
vtrim6  trim6   0       {vdd*(floor(trim/64)-2*floor(trim/128))}
vtrim5  trim5   0       {vdd*(floor(trim/32)-2*floor(trim/64))}
vtrim4  trim4   0       {vdd*(floor(trim/16)-2*floor(trim/32))}
vtrim3  trim3   0       {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim2  trim2   0       {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1  trim1   0       {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0  trim0   0       {vdd*(trim-2*floor(trim/2))}
