# cap_cmim arrays
