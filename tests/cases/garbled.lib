/* Liberty fragment for the kitlib failure tests, shaped like the kit's */
library ("garbled") {
    leakage_power_unit : "1nW";
    cell ("cell_ok") {
        leakage_power () {
            value : 0.0104575000;
            when : "A";
        }
        leakage_power () {
            value : 0.0001958000;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
        }
    }
    cell ("cell_garbled") {
        leakage_power () {
            value : 0.00019.58000;
            when : "!A";
        }
        leakage_power () {
            value : nan;
            when : "A";
        }
    }
}
