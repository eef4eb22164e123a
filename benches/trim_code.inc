* trim_code.inc ----------------------------------------------------------
* Comparator trim code held on eight sources
* ------------------------------------------------------------------------

* trim_code, set by the including deck, is the sign-magnitude code of
* sar_ctrl's trim[7:0]. Each bit is taken from it with floor().

vtrim7   trim7  0  {vdd * (floor(trim_code / 128) - 2 * floor(trim_code / 256))}
vtrim6   trim6  0  {vdd * (floor(trim_code / 64)  - 2 * floor(trim_code / 128))}
vtrim5   trim5  0  {vdd * (floor(trim_code / 32)  - 2 * floor(trim_code / 64))}
vtrim4   trim4  0  {vdd * (floor(trim_code / 16)  - 2 * floor(trim_code / 32))}
vtrim3   trim3  0  {vdd * (floor(trim_code / 8)   - 2 * floor(trim_code / 16))}
vtrim2   trim2  0  {vdd * (floor(trim_code / 4)   - 2 * floor(trim_code / 8))}
vtrim1   trim1  0  {vdd * (floor(trim_code / 2)   - 2 * floor(trim_code / 4))}
vtrim0   trim0  0  {vdd * (trim_code - 2 * floor(trim_code / 2))}
