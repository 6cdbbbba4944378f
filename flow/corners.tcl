# worst path of each group, setup at the slow corner and hold at the fast one, on the extracted layout
set corners_report $::env(REPORTS_DIR)/6_corners.rpt
report_checks -scenes slow -path_delay max -group_path_count 1 -digits 4 -format full_clock_expanded > $corners_report
report_checks -scenes fast -path_delay min -group_path_count 1 -digits 4 -format full_clock_expanded >> $corners_report
