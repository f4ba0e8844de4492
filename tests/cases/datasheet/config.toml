# own rows of the test configuration: none, so the tables hold the limits rows alone
