    lu_table_template ("@{name}") {
        variable_1 : "@{variable_1}";
        variable_2 : "@{variable_2}";
        index_1 ("@{index_1}");
        index_2 ("@{index_2}");
    }
