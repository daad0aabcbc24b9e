from agarin import bring_up


def result(low, high):
    return bring_up.Result(edge_code=0, data_offset=16, state=3, locked=True, synced=True, cal_fail=False, cause=0,
                           words=1, done_word=1, settle_words=0, settle_errors=0, settle_lost_sync=False,
                           sync_wait_words=0, settle_model_errors=0, settle_model_bits=0, trace=None,
                           model_us_per_word=0.0, exchange_us_per_word=0.0, stop_low=low, stop_high=high)


def test_centring_report_names_each_side_that_stopped_at_the_clamp():
    assert result(False, False).centring_report((0, 32)) == []
    low = result(True, False).centring_report((3, 29))
    assert len(low) == 1 and "low end 3" in low[0]
    high = result(False, True).centring_report((3, 29))
    assert len(high) == 1 and "high end 29" in high[0]
    assert len(result(True, True).centring_report((3, 29))) == 2
