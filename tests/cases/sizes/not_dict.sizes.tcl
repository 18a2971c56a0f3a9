set sizes {gmc_ota}
