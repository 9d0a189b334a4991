    lu_table_template ("@{name}") {
        variable_1 : "@{variable_1}";
        index_1 ("@{index_1}");
    }
